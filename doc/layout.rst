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
     - bias units (two rows), trip comparators' PMOS and NMOS, ramp sources and the second pair,
       clear switch and ramp capacitor, first pair in the tail1 well, level and bias capacitors
     - 133.8 x 129.2
     - 17,289
   * - dacq_holdoff, sequencer column
     - ladder, sequencer NMOS and PMOS, output drivers NMOS and PMOS, VDDD well
     - 139.7 x 122.8
     - 17,154
   * - dacq_shift_up
     - VQ well, upper NMOS, quench path core NMOS and PMOS, recharge path core NMOS and PMOS
     - 112.5 x 98.8
     - 11,111
   * - dacq_stack
     - VQ well, NMOS, VDD well
     - 62.1 x 59.7
     - 3,708
   * - dacq_comparator
     - VQ well, upper NMOS, input pair and reference, mirror units (two rows)
     - 121.5 x 86.9
     - 10,568
   * - dacq_shift_dn
     - VQ well, upper NMOS, core NMOS, VDD well
     - 65.1 x 64.0
     - 4,165
   * - dacq_channel
     - all of the above
     - 352.6 x 261.7
     - 92,275
   * - dacq_bias
     - mirror units, PMOS (not in the channel)
     - 68.3 x 22.5
     - 1,536

The first drawing, with the automatic row arranger and a flat channel, was 327.3 x 394.0 um
(128,985 um2).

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
--corner CORNER``. The final drawing was checked with ``signoff run signoff/channel.toml --only
drc,lvs,pex,spec -j 2`` (39 s), which ended with the three spec rows open, as listed in
signoff/pending, and the fault with ``--only faults``. The whole configuration was not run.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in dacq_channel or dacq_bias (the kit's KLayout deck, one thread)
   * - lvs
     - dacq_channel: 375 devices and 7 ports match; dacq_bias: 7 devices and 7 ports
   * - pex
     - 3,091 fF of wiring in dacq_channel (3,070 fF before) and 56 fF in dacq_bias, capacitance only
   * - spec, area
     - 92,275 um2 against 45,000 um2, missed
   * - spec, wiring
     - 3,091 fF against 1,200 fF, missed
   * - faults
     - m5_half_fingers caught by LVS (xstack/xm5b W=18 in the schematic, W=9 in the layout)
   * - lvs-klayout
     - fails on the tap devices, as above

Antenna and density rules were not run, nor was resistance extracted. Magic extracts one MOS a
finger, so with the split fingers the extracted channel holds 523 MOS and 2,059 capacitors against
427 and 1,881 before, and the channel bench takes about 14 s against 11.6 s.

Wiring of the timing nets
-------------------------

Each figure is the sum of the extracted wiring capacitors on the net, to every other net, without
the devices' own capacitance, from ``signoff extract signoff/channel.toml dacq_channel``. The budget
is 10 fF for a net inside a block and 25 fF for a net between blocks.

.. list-table::
   :header-rows: 1

   * - Net
     - Before (fF)
     - Now (fF)
     - Budget (fF)
   * - xholdoff.ramp
     - 27.7
     - 26.5
     - 10
   * - xcomparator.sense
     - 19.2
     - 17.3
     - 10
   * - xstack.nr
     - 49.1
     - 42.5
     - 10
   * - QN
     - 43.3
     - 44.8
     - 25
   * - DET
     - 48.3
     - 52.7
     - 25
   * - DET_HI
     - 30.1
     - 35.7
     - 25
   * - KEEP
     - 22.9
     - 27.0
     - 25
   * - RCH_B
     - 57.5
     - 59.7
     - 25
   * - QP
     - 29.3
     - 31.2
     - 25
   * - RCH
     - 36.6
     - 50.7
     - 25
   * - PRE
     - 18.5
     - 21.9
     - 25
   * - CATH
     - 35.7
     - 37.7
     - 25

Only PRE meets its budget. Of the 190 nets inside blocks, 125 carry more than 10 fF, and the
largest is xholdoff.pbias_trip (116 fF), which joins the fourteen 2 um long tail and source gates of
the trip comparators, xtref, a bias unit and xthold across the ramp column. The corridor spans the
whole channel, so a net between blocks runs 40 to 180 um there, at about 0.1 fF/um, before its risers
and tracks inside each block.

Extracted timing
----------------

The channel bench on the extracted channel, before (the drawing of commit 87c6caa) and now:

.. list-table::
   :header-rows: 1

   * - Figure
     - typical, before
     - typical, now
     - slow_hot, before
     - slow_hot, now
     - fast_cold, before
     - fast_cold, now
   * - quench_delay_ns
     - 2.99
     - 2.69
     - 3.90
     - 3.51
     - 2.53
     - 2.27
   * - dead_time_ns
     - 14.55
     - 14.16
     - 16.12
     - 16.12
     - 13.03
     - 12.45
   * - recharge_ns
     - 3.56
     - 2.99
     - 8.12
     - 7.53
     - 3.10
     - 2.52
   * - detect_to_det_ns
     - 2.54
     - 2.24
     - 3.26
     - 2.86
     - 2.17
     - 1.91
   * - ramp_ns
     - 11.40
     - 11.25
     - 11.95
     - 12.26
     - 10.38
     - 10.02
   * - trip1_delay_ns
     - 3.95
     - 4.29
     - 4.82
     - 5.17
     - 3.48
     - 3.78
   * - qn_to_m2_ns
     - 2.44
     - 1.85
     - 3.18
     - 2.44
     - 2.20
     - 1.60
   * - cath_offset_mv
     - -27.5
     - -27.4
     - -41.5
     - -42.4
     - -11.1
     - -10.9
   * - nonoverlap_ns
     - 0.61
     - 0.37
     - 0.59
     - 0.34
     - 0.59
     - 0.39

At slow_cold the present drawing reads a quench delay of 2.97 ns, a dead time of 14.69 ns, a
recharge of 7.11 ns and a non-overlap of 0.28 ns (the spec run above). The blocks' inner nets are
lighter than in the first drawing, so the detection path, the quench
delay and the path from QN falling to M2 on are faster at every corner. The first trip comparator
is slower by 0.3 to 0.35 ns. Its output trip1 carries 73 fF against 44 fF, because it crosses the
corridor between the hold-off's columns to its eight gates in the sequencer, and its d1 node carries
15 fF against 10 fF. The keeper non-overlap is smaller, because the recharge path got
faster than the keepers' path through QP and KEEP. An intermediate drawing that left the
up-shifter's rows flush left read 0.07 ns at slow_hot, under the 0.1 ns limit.

What is left
------------

The drawing misses the area budget by a factor of two and the wiring budget by 2.6. The devices cover
about an eighth of the area, and a channel of tracks between every two rows takes more height than
the rows themselves. The corridor alone is 24 um high (15 lanes) across the channel's 353 um. Meeting 45,000 um2 and 1,200 fF needs denser blocks, with the NMOS and PMOS of each
gate aligned so that their shared gate and drain meet on one straight Metal2 stub instead of a track,
and local routing in Metal1 inside each gate, so that the channels carry only the nets between
gates. The hold-off would then fit in one column, which keeps trip1, trip3 and the bias nets out of
the corridor.
