Channel layout
==============

The channel is drawn by ``layout/dacq_channel.py``, a klayout.db script that places the kit's
PCells (nmosHV, pmosHV, rppd, rhigh, cmim, ntap1, ptap1) one at a time and wires them on straight
tracks. Each block is a cell of its own, drawn from a short table of rows in the script, and the
channel cell places the blocks around the loop. Every device and size is read from the schematics in
``cells/``, opening the subcircuits below a block (dacq_trip, dacq_upshift), so a device that is
resized in a schematic is drawn as such on the next run. A row takes devices by name or name prefix,
and a catch-all ("mos" for the MOS of the row's kind and bulk, or a model name such as "cap_cmim")
takes what the other rows leave. A device that no row takes stops the script with its name, and so
does a matched set whose units no longer agree or whose devices the schematic no longer holds.

``make layout`` writes ``build/layout/dacq_channel.gds`` and ``build/layout/dacq_bias.gds``. The
script also writes one block as it is drawn in the channel (``--block dacq_holdoff``) and a picture
of what it wrote (``--png FILE``), as in ``layout/*.png``.

Rows and wiring
---------------

A row holds the MOS of one kind and one bulk side by side above their tie, under one ThickGateOx
rectangle, and a PMOS row lies in one NWell over its devices and its ntap1. Resistors and capacitors
follow the MOS at the row's end or fill a row of their own. Gates leave on Metal2 from a tab left of
the active, drains on a Metal2 bar and sources on a Metal1 bus below. A source on the row's own tie
net is strapped to the tie in Metal1 and needs no track. A free MOS whose fingers are wider than
4 um (10 um in the stack) is drawn with more, narrower fingers, so that one wide device does not set
the height of its row. LVS merges the fingers back into the schematic's device.

There is one channel of Metal3 tracks between two rows, one below the first and one above the last.
A flipped row (marked "~" in the table) is drawn upside down, with its tie on top, so that it faces
the row below across one channel. An NMOS row and the PMOS row of the same gates then share one
track for each input and output. Every terminal drops to its net's track on Metal2. A stub from the
upper row that would pass within 1 um of another net's stub from the lower row drops on Metal4
instead. A net met in more than one channel climbs on one Metal4 riser, and each rail (a net that
ties a row) climbs on a riser of its own left of the rows, which the ties reach in Metal1. Tracks of
one lane stand 0.6 um apart, and a lane that holds a timing net keeps 1.2 um from its neighbours.

In the hold-off's two columns the lanes of a channel are ordered by the side their stubs come from,
so that a net met mostly from the row below lies low and one met from above lies high. Every stub
crosses the lanes between its terminal and its track, so this shortens the stubs and lightens the
nets on both sides. The other blocks keep their lanes in packing order. With ordered lanes in every
block, the keeper non-overlap at slow_hot fell from 0.03 to 0.00 ns, and ordered lanes in the
comparator, the down-shifter and the stack added 0.05 ns to the quench delay at slow_hot.

Floorplan
---------

The blocks stand in two bands around one corridor of Metal3 tracks, in the order of the loop. Each
net between blocks leaves its block on a Metal4 pin at the edge that faces the corridor and runs on
one corridor track. The stack lies at the middle of the upper band, with the comparator on its right
and the up-shifter on its left. Below them stand the two columns of the hold-off and the
down-shifter, which lies under the comparator.

.. list-table::
   :header-rows: 1

   * - Band
     - Left to right
   * - above the corridor
     - dacq_shift_up, dacq_stack, dacq_comparator
   * - below the corridor
     - dacq_holdoff (ramp column, sequencer column), dacq_shift_dn

The loop runs from the stack to the comparator, across the corridor to the down-shifter, to the
sequencer, back across to the up-shifter and into the stack. Inside a block, the rows that carry the
nets between blocks lie next to the corridor, and the devices of a timing net sit at the end of their
row that faces the net's other block. The up-shifter's rows end flush on the side of the stack.

The midrail's divider lies under the sequencer column, and its two 58 um plates lie over the ladder
and the sequencer's lower rows. VQ, VMID and VSS leave the divider at its right side and climb on
Metal4 between the sequencer and the down-shifter. The script stops if any Metal5, TopVia1 or
TopMetal1 of a block comes within 1 um of the plates, so the hold-off's own capacitors stand above
them. The hold-off is drawn in two columns, because its rows in one column would stand about 240 um
tall beside blocks of 60 to 100 um. The nets between its columns (trip1, trip3, ramp_empty,
hold_ramp, level1, level3) run in the corridor.

Each trip comparator has a pair of facing rows in the ramp column, an NMOS row and a PMOS row. The
PMOS row starts with the gain stage (xsnap, the sources, xpreset, xop) over the NMOS loads, clear
switch, gain device and output, so d2 and out2 stay in one channel at the left end of the rows, and
the tails follow. The second comparator's pair starts its row, above its loads, ahead of the ramp
sources. With both comparators in one PMOS row, as before, the column was 134 um wide. Now the bias
rows set its width (98 um), but the column stands 155 um tall against the 138 um of the sequencer
column on the divider, so the lower band is taller than before.

.. list-table::
   :header-rows: 1

   * - Block
     - Rows, bottom up
     - Size (um)
     - Area (um2)
   * - dacq_midrail
     - divider, with the plates above it over the sequencer column
     - 132.1 x 75.6
     - 9,992
   * - dacq_holdoff, ramp column
     - bias units (two rows), second trip comparator's PMOS and NMOS with the bias capacitors,
       second pair and ramp sources, first pair in the tail1 well, first comparator's NMOS with the
       clear switch and the ramp capacitor, its PMOS, level capacitors
     - 97.9 x 155.5
     - 15,217
   * - dacq_holdoff, sequencer column
     - ladder, sequencer NMOS and PMOS, output drivers NMOS and PMOS, VDDD well
     - 131.1 x 123.3
     - 16,164
   * - dacq_shift_up
     - VQ well, upper NMOS, quench path core NMOS and PMOS, recharge path core NMOS and PMOS
     - 112.5 x 97.6
     - 10,976
   * - dacq_stack
     - VQ well, NMOS, VDD well
     - 62.1 x 61.3
     - 3,807
   * - dacq_comparator
     - VQ well, upper NMOS, input pair, tail and reference, mirror units (HRH)
     - 155.6 x 73.2
     - 11,393
   * - dacq_shift_dn
     - VQ well, upper NMOS, core NMOS with the 20 um kick_b bleeder, VDD well
     - 80.2 x 62.0
     - 4,976
   * - dacq_channel
     - all of the above
     - 350.3 x 280.1
     - 98,095
   * - dacq_bias
     - mirror units, PMOS (not in the channel)
     - 68.3 x 22.5
     - 1,536

With the comparator's tail returned into VDD and its single output inverter, the comparator
is 34 um wider and sets the upper band, so the channel grew from 316.2 x 278.3 um (87,983 um2,
the same drawing on the comparator before) to its present size. The drawing before the trip
comparators got rows of their own (commit d2b8c77) was 345.1 x 261.2 um (90,150 um2). The first drawing, with the automatic row arranger and a flat channel, was 327.3 x
394.0 um (128,985 um2).

Matching
--------

Every matched set is drawn as single-finger units in a fixed order, with a shorted dummy of the
unit's size at each end of its run in a row. LVS merges the parallel units back into the schematic's devices
and drops the dummies. A set may go on in a second row, and the units of a device are then counted
over both rows.

.. list-table::
   :header-rows: 1

   * - Set
     - Unit
     - Order
   * - comparator input pair (xmin1 A, xmin2 B)
     - 4u/0.6u
     - ABBAABBA
   * - comparator tail, hysteresis and reference mirrors
     - 6u/10u
     - TTHT, facing the input pair, and RHTT above it
   * - hold-off bias: ramp legs (a to d), trip legs (A to D), xbias (X)
     - 6u/10u
     - aAbBX and cCdD, in two facing rows
   * - ramp source mirror (xsource1 A, xref R, xsource2 B)
     - 4u/2u, two units for each source
     - ABRBA
   * - each trip comparator's input pair (xin1 A, xin2 B)
     - 2u/0.5u, half of each device
     - ABBA
   * - bias block NMOS (xmin A, xmfold B)
     - 6u/10u
     - AB
   * - bias block PMOS (xmp0 to xmp3, xmpd D)
     - 6u/6u
     - abDcd

The trip ladder is one string of rppd folded into lines of at most 100 um. A 192 um segment is drawn
as two 96 um pieces in series, which LVS merges back, so each full segment takes two lines and the
half and the two quarter segments share the last one. The lines run in alternate directions and are
joined by Metal1 straps at their ends, and a dummy line on VSS lies above and below. The midrail's
rhigh strings have a dummy on VSS at each side.

Wells
-----

Every PMOS row has its own NWell, tied to its bulk net. Upper-domain NMOS sit in the grounded
substrate, as in the schematics.

.. list-table::
   :header-rows: 1

   * - Well net
     - Holds
   * - VQ
     - upper-domain PMOS of the stack, the comparator and both shifters
   * - VDD
     - core PMOS of the stack, both shifters, the hold-off and the bias block
   * - xholdoff.tail1
     - the input pair of xtrip1, whose bulk is its tail
   * - VDDD
     - the DOUT buffer of the hold-off

A VQ well keeps 10 um from any row at another potential, against the 1.8 um of NW.b1, because VQ
stands 6.6 V above the substrate and 3.3 V above a VDD well. The kit's rules give no spacing for
6.6 V, so we kept this margin. Wells and rows of the 3.3 V domain keep 4 um. Blocks stand 10 um
apart (the hold-off's two columns 4 um), and the corridor is at least 10 um high. Where a VQ well faces an NMOS row, the channel
between them fills the 10 um with tracks.

Sign-off
--------

``signoff/channel.toml`` is of kind analog. It copies the four corners of
``signoff/dacq.limits.toml``, lists dacq_channel and dacq_bias with their layouts, and holds three
rows: the dead time of the channel bench on the extracted netlists, the channel's area (at most
45,000 um2, on dacq_channel.area_um2 from lvs) and its wiring (at most 1,200 fF, on
dacq_channel.wiring_fF). A [[spec]] row cannot judge the wiring figure that pex prints, so the
command bench dacq_channel (``benches/wiring.py``) sums the wiring capacitors of the extracted
channel and prints it.
The channel bench probes inner nets as in the schematic (``xdut.xholdoff.ready``), and signoff
renames them to the extracted ones (``xdut.xholdoff_ready``), so the deck serves unchanged. The
planted fault ``tests/faults/m5_half_fingers.patch`` draws xm5b, the large stage of M5, with one of
its two fingers, and LVS must refuse it (``[[fault]]`` with ``build = "make layout"``).

The wire-load estimates in ``cells/dacq_channel.sp`` were removed, because LVS fails on ideal
capacitors and the extraction now gives the wiring.

KLayout LVS
-----------

``make lvs-klayout`` runs the kit's own deck (``libs.tech/klayout/tech/lvs/run_lvs.py``) once on
the drawn channel, in ``build/lvs_klayout``. The deck reads MOS, resistors and capacitors as M, R and
C elements, so ``layout/lvs_netlist.py`` writes the schematics in that form. It fails. The deck
extracts every ptap1 and ntap1 as a tap device between the tie and its substrate or well, so the
substrate and each NWell are nets of their own, joined to VSS, VDD, VQ, VDDD and tail1 only through
15 tap devices. The schematics hold no tap devices and put each bulk on its supply, so 355 of the
460 device pairs and 155 of the 184 nets mismatch, and 105 devices match. A clean run needs the tap
devices and the well nets in the schematic, as the kit's own schematics draw them. The sign-off's
LVS (Magic and netgen, which treats the taps as wires) is the one that gates.

What was run
------------

After ``make layout``, each change to the tables was tried with ``signoff run signoff/channel.toml
--only drc,lvs,pex -j 2`` and ``signoff extract signoff/channel.toml dacq_channel``, and the
channel bench was run on the extracted channel with ``signoff sim signoff/channel.toml channel
--corner CORNER``. The present drawing (commit a06fdfa) was checked with ``signoff run
signoff/channel.toml --only drc,lvs,pex`` and ``signoff sim signoff/channel.toml channel idle
wiring`` at the four corners, and the whole configuration ran in the clean-clone CI run of
commit 0616897, which ended SIGNOFF OPEN with four spec rows open, as listed in
signoff/pending, and the layout fault caught.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in dacq_channel or dacq_bias (the kit's KLayout deck, one thread)
   * - lvs
     - dacq_channel: 375 devices and 7 ports match; dacq_bias: 7 devices and 7 ports
   * - pex
     - 3,020 fF of wiring in dacq_channel (3,103 fF on the drawing of d2b8c77) and 55 fF in
       dacq_bias, capacitance only
   * - spec, area
     - 98,095 um2 against 45,000 um2, missed (87,983 um2 on the comparator before)
   * - spec, wiring_sum
     - 3,020 fF against 1,200 fF, missed
   * - spec, dead_time
     - 11.75 ns (fast_cold, met) to 14.10 ns (slow_hot) against 8 to 12 ns, missed at three
       corners, on the present circuit
   * - faults
     - m5_half_fingers caught by LVS (xstack/xm5b W=18 in the schematic, W=9 in the layout)
   * - lvs-klayout
     - not run again; it failed on the tap devices, as above

Antenna and density rules were not run, nor was resistance extracted.

Wiring of the timing nets
-------------------------

Each figure is the sum of the extracted wiring capacitors on the net, to every other net, without
the devices' own capacitance, read from ``build/extracted/dacq_channel.spice`` after ``signoff
extract signoff/channel.toml dacq_channel``. Before is the drawing of commit d2b8c77 and now that of a06fdfa. The budget is
10 fF for a net inside a block and 25 fF for a net between blocks.

.. list-table::
   :header-rows: 1

   * - Net
     - Before (fF)
     - Now (fF)
     - Budget (fF)
   * - xholdoff.ramp
     - 26.5
     - 25.0
     - 10
   * - xholdoff.xtrip1.d1
     - 15.2
     - 10.3
     - 10
   * - xholdoff.xtrip1.d2
     - 20.7
     - 12.9
     - 10
   * - xholdoff.xtrip1.out2
     - 18.0
     - 15.1
     - 10
   * - xholdoff.xtrip1.tail_top
     - 14.9
     - 12.2
     - 10
   * - xholdoff.tail1
     - 24.1
     - 27.2
     - 10
   * - xholdoff.xtrip3.d1
     - 10.8
     - 9.8
     - 10
   * - xholdoff.xtrip3.d2
     - 27.3
     - 13.5
     - 10
   * - xholdoff.xtrip3.out2
     - 24.1
     - 14.9
     - 10
   * - xholdoff.xtrip3.tail_top
     - 14.2
     - 13.5
     - 10
   * - xholdoff.tail3
     - 21.9
     - 21.5
     - 10
   * - xholdoff.trip1
     - 76.3
     - 64.6
     - 10
   * - xholdoff.trip3
     - 64.4
     - 58.7
     - 10
   * - xholdoff.hold_ramp
     - 48.8
     - 43.0
     - 10
   * - xholdoff.pbias_trip
     - 116.3
     - 89.2
     - 10
   * - xcomparator.sense
     - 17.3
     - 17.3
     - 10
   * - xstack.nr
     - 42.2
     - 42.2
     - 10
   * - QN
     - 26.6
     - 25.4
     - 25
   * - QH
     - 39.5
     - 47.3
     - 25
   * - PRE
     - 30.8
     - 32.1
     - 25
   * - DET
     - 54.9
     - 49.0
     - 25
   * - DET_HI
     - 35.9
     - 38.0
     - 25
   * - KEEP
     - 25.8
     - 22.9
     - 25
   * - RCH
     - 54.7
     - 54.1
     - 25
   * - RCH_B
     - 60.6
     - 62.6
     - 25
   * - QP
     - 31.3
     - 29.5
     - 25
   * - CATH
     - 35.8
     - 37.5
     - 25

Only the second trip comparator's d1 meets its budget. Of the 151 named nets inside blocks, 97
carry more than 10 fF (96 without the down-shifter's bleeder). The nets between blocks hardly moved, because most of their
wiring lies inside the blocks. DET_HI runs 4 um in the corridor and still carries 38 fF on its way
through the comparator and the down-shifter. The corridor spans the whole channel, so a net such as
QP or RCH runs 125 to 130 um there, at about 0.1 fF/um, before its risers and tracks inside each
block.

Extracted timing
----------------

The channel bench on the extracted channel, before (the drawing of commit d2b8c77) and now, with the
same cells:

.. list-table::
   :header-rows: 1

   * - Figure
     - typical, before
     - typical, now
     - slow_hot, before
     - slow_hot, now
     - slow_cold, before
     - slow_cold, now
     - fast_cold, before
     - fast_cold, now
   * - dead_time_ns
     - 14.13
     - 13.83
     - 16.14
     - 15.48
     - 14.66
     - 14.14
     - 12.40
     - 12.34
   * - ramp_ns
     - 11.19
     - 10.94
     - 12.24
     - 11.58
     - 11.40
     - 10.92
     - 9.94
     - 9.91
   * - trip1_delay_ns
     - 4.29
     - 3.64
     - 5.16
     - 4.60
     - 4.63
     - 4.03
     - 3.79
     - 3.13
   * - trip3_delay_ns
     - 3.75
     - 3.18
     - 4.35
     - 3.65
     - 4.05
     - 3.36
     - 3.32
     - 2.84
   * - quench_delay_ns
     - 2.69
     - 2.67
     - 3.51
     - 3.55
     - 2.97
     - 2.97
     - 2.27
     - 2.27
   * - detect_to_det_ns
     - 2.24
     - 2.22
     - 2.87
     - 2.91
     - 2.45
     - 2.45
     - 1.91
     - 1.91
   * - recharge_ns
     - 2.39
     - 5.87
     - 8.11
     - 8.26
     - 6.89
     - 6.96
     - 2.06
     - 2.05
   * - nonoverlap_ns
     - 0.162
     - 0.154
     - 0.032
     - 0.023
     - 0.025
     - 0.017
     - 0.241
     - 0.234
   * - cath_offset_mv
     - -28.0
     - -32.0
     - -42.1
     - -44.2
     - -42.1
     - -43.9
     - -13.6
     - -16.3

The trip comparators fire 0.5 to 0.7 ns sooner at every corner, and the dead time is 0.06 to
0.66 ns shorter. The quench delay and the detection path stay within 0.05 ns of before at every
corner, the largest change being at slow_hot.

The keeper non-overlap was under its 0.1 ns limit at slow_hot and slow_cold before this drawing
(0.032 and 0.025 ns), and it is 8 to 9 ps smaller now. We found no drawing that restores it, since
the keepers let go only after QP has come back through the up-shifter. The recharge at typical
reads 5.87 ns against 2.39 ns, although the SPAD junction reaches VQ - 0.5 V 2.60 ns after release
in both drawings. The cathode now rests 32 mV below VQ instead of 28 mV, and its last rise through
VQ - 50 mV, which the bench takes as settled, comes at 313.9 ns, just after M2 opens at re-arm
(313.7 ns), instead of at 311.3 ns. The rest offset is set by M2's turn-off compensation in the
schematic.

On the present circuit
~~~~~~~~~~~~~~~~~~~~~~

The table above was taken on the circuit of commit d2b8c77. With the faster detection
path, the recharge path started from the quench latch and the down-shifter's bleeder, the
present drawing (commit a06fdfa) gives, from ``signoff sim signoff/channel.toml channel idle``
(extracted) and ``signoff sim signoff/dacq.toml channel idle`` (schematic) at each corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
     - Limit
   * - quench_delay_ns, extracted (schematic)
     - 1.79 (1.27)
     - 2.22 (1.55)
     - 1.93 (1.43)
     - 1.60 (1.16)
     - at most 2.5
   * - quench_delay_ns after a second at rest, extracted (schematic)
     - 1.79 (1.27)
     - 2.23 (1.54)
     - 1.93 (1.43)
     - 1.60 (1.16)
     - at most 2.5
   * - dead_time_ns, extracted (schematic)
     - 13.00 (9.70)
     - 14.10 (10.29)
     - 13.10 (9.78)
     - 11.75 (8.83)
     - 8 to 12
   * - recharge_ns, extracted (schematic)
     - 2.33 (1.92)
     - 7.82 (2.45)
     - 6.77 (2.13)
     - 2.03 (1.60)
     - at most 3.0
   * - cath_offset_mv, extracted (schematic)
     - -34.1 (3.4)
     - -43.9 (-7.5)
     - -46.5 (-10.6)
     - -18.7 (11.9)
     - within 20
   * - nonoverlap_ns, extracted (schematic)
     - 0.33 (0.21)
     - 0.27 (0.26)
     - 0.21 (0.21)
     - 0.40 (0.19)
     - at least 0.1
   * - trip1_delay_ns, extracted (schematic)
     - 3.69 (2.50)
     - 4.63 (3.00)
     - 4.07 (2.66)
     - 3.17 (2.22)
     -

Quench delay and the keeper non-overlap are met on the drawn channel at every corner.
The dead time misses at three corners, set by the first timer's trip comparators, and the
recharge at the slow corners counts the cathode's dip after M2 opens (doc/design_notes.rst).

What is left
------------

The drawing misses the area budget by a factor of two and the wiring budget by 2.5. The devices
cover about an eighth of the area, and a channel of tracks between every two rows takes more height
than the rows themselves. The lower band is now set by the ramp column (155 um), the corridor holds
16 lanes, and the two bands are each about 316 um wide, with the midrail (132 um wide) setting the
sequencer column.

Meeting 45,000 um2 and 1,200 fF needs denser blocks, with the NMOS and PMOS of each gate aligned so
that their shared gate and drain meet on one straight Metal2 stub instead of a track, and local
routing in Metal1 inside each gate, so that the channels carry only the nets between gates. The
nets between blocks need their drivers and loads at the block edges that face each other, since
their wiring lies mostly inside the blocks, and the hold-off's columns need to exchange trip1,
trip3 and hold_ramp at their common edge rather than in the corridor.
