Channel layout
==============

The channel is drawn flat by ``layout/dacq_channel.py``, a klayout.db script that places
the kit's PCells (nmosHV, pmosHV, rppd, rhigh, cmim, ntap1, ptap1) and wires them. It
reads every device from the schematics in ``cells/``, opening the subcircuits below a
block (dacq_trip, dacq_upshift), so a device that is resized or added in a schematic is
drawn as such on the next run. A device that no row takes stops the script with its
name, and so does a matched set whose units no longer agree.

``make layout`` writes ``build/layout/dacq_channel.gds`` and ``build/layout/dacq_bias.gds``.
The script also draws one block alone (``--block dacq_holdoff``) and writes a picture of
what it drew (``--png FILE``), as in ``layout/*.png``.

Rows and wiring
---------------

Each block is a stack of rows. A row holds the MOS of one kind and one bulk side by side
above their tie, under one ThickGateOx rectangle, and a PMOS row lies in one NWell over
its devices and its ntap1. Resistors and capacitors follow the MOS at the row's end, on
the substrate, or fill a row of their own. Gates leave on Metal2 from a tab left of the
active, drains on a Metal2 bar, and sources on a Metal1 bus below. Both plates of a
capacitor leave upwards. Every terminal drops on Metal2 to its net's Metal3 track in the
channel of tracks below or above its row, and a net that meets more than one channel
climbs between them on one Metal4 riser. Tracks of one lane stand 0.6 um apart, and a lane
that holds a timing net keeps 1.2 um from its neighbours, to cut the coupling between
parallel tracks.

The devices of a row that belong to no matched set are placed so that each lies near
the mean position of the devices that share its nets. Rails (nets on more than 12
devices) do not steer the placement, and the timing nets (the ramp, QN, DET, DET_HI,
KEEP, RCH_B, QP, RCH, PRE, CATH and the comparator's sense node) pull twelve times as
hard as the others. A net that leaves the column also pulls its devices towards the
place of its pins in the other columns (see below).

The midrail keeps a drawing of its own, with the two rhigh strings side by side between
two dummy strings and its two 58 um cap_cmim plates above them. Its VQ, VMID and VSS
leave upwards on Metal2, so it is always the bottom row of a column.

Floorplan
---------

The channel is two bands of columns that face one corridor of Metal3 tracks. The blocks
of a column are drawn bottom up as one stack of rows, and every net that a column shares
with another leaves it on a Metal4 pin at the edge facing the corridor. In the corridor
each such net has one track, from its leftmost pin to its rightmost. Where a pin from
below and a pin from above of two different nets would meet, the lower column's track
is placed below the upper one's, so the two never cross on Metal4.

.. list-table::
   :header-rows: 1

   * - Band
     - Column, left to right
     - Blocks, bottom up
   * - below the corridor
     - 1 (mirrored)
     - dacq_holdoff
   * - below the corridor
     - 2
     - dacq_midrail, dacq_shift_up, dacq_stack upside down
   * - above the corridor
     - 1 (mirrored)
     - dacq_shift_dn
   * - above the corridor
     - 2
     - dacq_comparator

The hold-off and the down-shifter are mirrored about their vertical axis, which brings
their QN, RCH, PRE and DET pins to the side next to the other column. The stack is drawn
upside down, so its VQ row with M2 lies on the up-shifter's VQ row and its NMOS row with
M5 and the keepers lies at the corridor. The upper band slides along the lower one to
the position where the timing nets' corridor tracks are shortest.

The columns are drawn twice. The first placement gives, for every net that leaves a
column, the mean position of its pins in the other columns. The columns are then drawn
again with that position counted in the placement of their rows as often as the net has
devices in the column, so a driver and its loads move towards the side where the net
leaves, and the columns are placed again. This shortened the Metal4 risers of QN, PRE and
xstack.nr most.

Inside the hold-off, the ladder, the level and bias capacitors and the bias units lie at
the bottom, away from the corridor. The ramp's devices fill three neighbouring rows, and
the sequencer, the output drivers and the small VDDD well lie at the top, next to the
corridor. The QN driver and its level detector (xqnn, xqnp, xlown, xlowp) sit in the
driver rows with the DOUT buffer, not in the sequencer rows, so QN meets only the top
three rows of the column. The comparator has its VQ row at the corridor and its mirror
units at the top.

.. list-table::
   :header-rows: 1

   * - Block
     - Rows, bottom up
     - Drawn alone (um)
     - Area (um2)
   * - dacq_midrail
     - divider, decoupling
     - 127.9 x 78.0
     - 9,976
   * - dacq_holdoff
     - trip ladder, level and bias capacitors, bias units, trip comparator bias and the
       second input pair, ramp sources, tail1 well, ramp NMOS, two sequencer rows, NMOS
       and VDD drivers, VDDD well
     - 172.8 x 267.4
     - 46,196
   * - dacq_shift_up
     - two NMOS rows, VDD well, VQ well
     - 140.4 x 99.8
     - 14,004
   * - dacq_stack
     - NMOS, VDD well, VQ well
     - 65.5 x 67.9
     - 4,444
   * - dacq_comparator
     - VQ well, NMOS logic, input pair and reference, mirror units
     - 142.0 x 92.3
     - 13,107
   * - dacq_shift_dn
     - VDD well, NMOS, VQ well
     - 125.5 x 72.6
     - 9,110
   * - dacq_channel
     - all of the above
     - 327.3 x 394.0
     - 128,985
   * - dacq_bias
     - mirror units, NMOS and PMOS (not in the channel)
     - 71.5 x 26.5
     - 1,893

The single column that came before was 219.4 x 620.9 um (136,242 um2), and the first
two-band drawing 324.1 x 358.0 um (116,044 um2). The wider timing lanes made the channel
taller by 34 um. The drawing of the 314.9 x 391.6 um channel (123,308 um2), on which the
wiring and extracted figures below were taken, grew to the present size with the
down-shifter's kick limiters, the hold-off's xms7 and the 150 um recharge switch. Those
were drawn and passed DRC and LVS, but were not extracted again.

Matching
--------

Every matched set is drawn as single-finger units in a fixed order, with a shorted dummy
of the unit's size at each end. LVS merges the parallel units back into the schematic's
devices and drops the dummies.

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
     - TTHTRHTT
   * - hold-off bias: ramp legs (a to d), trip legs (A to D), xbias (X)
     - 6u/10u
     - aAbBXcCdD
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

The trip ladder is one string of rppd folded into lines of at most 100 um. A 192 um
segment is drawn as two 96 um pieces in series, which LVS merges back, so each full
segment takes two lines and the half and the two quarter segments share the last one.
The lines run in alternate directions and are joined by Metal1 straps at their ends, so
the taps at level3 and level1 leave from a strap, and a dummy line on VSS lies above and
below. The midrail's rhigh strings have a dummy on VSS at each side.

Wells
-----

Every PMOS row has its own NWell, tied to its bulk net. Upper-domain NMOS sit in the
grounded substrate, as in the schematics.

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

A VQ well keeps 10 um from any row at another potential, against the 1.8 um of NW.b1,
because VQ stands 6.6 V above the substrate and 3.3 V above a VDD well. Wells and rows
of the 3.3 V domain keep 4 um. Columns stand 10 um apart, and the corridor is at least
10 um high.

Sign-off
--------

``signoff/channel.toml`` is of kind analog. It copies the four corners of
``signoff/dacq.limits.toml``, lists dacq_channel and dacq_bias with their layouts, and
holds one row, the dead time of the channel bench on the extracted netlists. The channel
bench probes inner nets as in the schematic (``xdut.xholdoff.ready``), and signoff
renames them to the extracted ones (``xdut.xholdoff_ready``), so the deck serves
unchanged. The planted fault ``tests/faults/m5_half_fingers.patch`` draws xm5b, the
large stage of M5, with one of its two fingers, and LVS must refuse it
(``[[fault]]`` with ``build = "make layout"``).

The wire-load estimates in ``cells/dacq_channel.sp`` were removed, because LVS fails on
ideal capacitors and the extraction now gives the wiring.

What was run
------------

After ``make layout``, each change to the placement was tried with ``signoff run
signoff/channel.toml --only lvs,pex -j 2`` and the extracted netlist read net by net. The
final drawing was checked with ``signoff run signoff/channel.toml -j 2`` (3 min 41 s on
two cores), which ended in SIGNOFF OPEN with only the dead-time row open, as listed in
signoff/pending.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in dacq_channel or dacq_bias (the kit's KLayout deck, one thread)
   * - lvs
     - dacq_channel: 361 devices and 7 ports match; dacq_bias: 7 devices and 7 ports
   * - pex
     - 2,996 fF of wiring in dacq_channel and 58 fF in dacq_bias, capacitance only
   * - spec, dead_time
     - 12.78 ns (fast_cold) to 15.78 ns (slow_hot) against 8 to 12 ns, missed at every corner
   * - faults
     - m5_half_fingers caught by LVS

The figures of every row of the channel bench come from ``signoff sim signoff/channel.toml
channel --corner typical,slow_hot,slow_cold,fast_cold -j 2``, and the schematic reference
from ``signoff sim signoff/dacq.toml channel`` at the same corners. Antenna and density
rules were not run, nor was resistance extracted.

Wiring of the timing nets
-------------------------

Each figure is the sum of the extracted wiring capacitors on the net, to every other
net, without the devices' own capacitance. The first two-band figures are from the
drawing before the QN driver moved, the lanes were spaced and the columns were drawn
twice.

.. list-table::
   :header-rows: 1

   * - Net
     - Two bands, first (fF)
     - Two bands, now (fF)
     - Aim (fF)
   * - xholdoff.ramp
     - 29.6
     - 27.7
     - under 5
   * - QN
     - 62.9
     - 42.6
     - under 30
   * - DET
     - 42.1
     - 45.9
     - under 20
   * - DET_HI
     - 34.5
     - 29.5
     - under 15
   * - KEEP
     - 21.7
     - 21.6
     - under 20
   * - RCH_B
     - 51.9
     - 52.4
     - under 30
   * - QP
     - 28.3
     - 30.1
     - under 20
   * - RCH
     - 38.5
     - 36.9
     - under 20
   * - PRE
     - 28.0
     - 19.3
     -
   * - CATH
     - 33.6
     - 32.9
     -
   * - xcomparator.sense
     - 18.6
     - 20.2
     - as small as possible
   * - xstack.nr
     - 46.0
     - 41.3
     -

No timing net meets its aim. At about 0.1 fF per micron of Metal3 or Metal4 track, half
of it to the substrate, the aims call for tracks a few tens of microns long, and the
row and channel drawing cannot give that to nets that cross rows. The ramp is the
clearest case. Its devices sit in four rows of three wells (the second comparator's pair
and the sources in VDD wells, the first pair and xcap in the tail1 well, the clear switch
and the empty detector on the substrate), so it runs 86 um of Metal3 in four channels and
a 50 um Metal4 riser. Of its 27.7 fF, 10.3 fF goes to VSS and 4.8 fF to VDD, and the rest
to pbias, tail1 and the drains of both input pairs, mostly where their tracks share a
channel. Moving the second pair into the source row, moving the empty detector, and a
BAAB order for the pairs each left the ramp within 1 fF of where it was. DET grew
because the hold-off became taller by its wider lanes, and it still climbs from the
sequencer rows to the corridor.

Extracted timing
----------------

The channel bench on the extracted channel gives, at typical and over the four corners:

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, typical
     - Extracted, first, typical
     - Extracted, now, typical
     - Extracted, now, four corners
     - Limit
   * - quench_delay_ns
     - 1.72
     - 2.88
     - 2.70
     - 2.27 to 3.53
     - at most 2.5
   * - dead_time_ns
     - 10.12
     - 14.59
     - 14.28
     - 12.78 to 15.78
     - 8 to 12
   * - ramp_ns (DET to the last trip)
     - 8.37
     - 11.63
     - 11.41
     - 10.39 to 11.97
     -
   * - detect_to_det_ns
     - 1.42
     - 2.35
     - 2.25
     - 1.91 to 2.89
     -
   * - recharge_ns
     - 2.58
     - 7.49
     - 3.80
     - 3.25 to 7.82
     - at most 3.0
   * - nonoverlap_ns
     - 0.38
     - 0.21
     - 0.44
     - 0.36 to 0.44
     - at least 0.1
   * - cath_offset_mv
     - 2.2
     - -35.5
     - -23.9
     - -39.1 to -9.0
     - -20 to 20

The schematic column is the present schematic, with the stronger DET_HI, DET, QN and trip
drivers. The first extracted column is the first two-band drawing against the same
schematic before those drivers, run again with the bench of today (``signoff sim
signoff/channel.toml channel --corner typical``). The keeper non-overlap now holds at
every corner. The ramp's wiring is still half of the 57.7 fF of xcap, so the ramp runs
about 36 % long, and the dead time misses at every corner.

The recharge and the cathode offset have one cause. Traces at typical (cathode, nr, RCH_B
and xstack.rch_n saved every 0.1 ns, the schematic and both extracted drawings) show the
cathode settled at VQ - 1 mV while M2 is on, so the recharge itself is as fast as in the
schematic. When M2 opens at the re-arm, RCH_B rises in about 0.15 ns and lifts the
cathode, and rch_n, which drives the compensation capacitor xm2c3, falls about 0.1 ns
behind it, in the schematic as in the drawing. In the schematic the cathode rises by
126 mV and is back at VQ within 0.2 ns. Extracted, it rises by only 85 to 90 mV, drops
to VQ - 42 mV (VQ - 55 mV on the first drawing) and recovers through M1 to VQ - 24 mV
(VQ - 36 mV) in 5 ns, so about 30 to 40 fC more is taken out than M2 puts in. The recharge
figure is the last time the cathode rises through VQ - 50 mV, so on the first drawing
and at the slow corners it counts that dip, not the recharge. In the present drawing nr
carries 5.5 fF to RCH_B and 1.3 fF to rch_n (3.2 fF and 3.4 fF before), which explains
part of the change between the two drawings. The balance is set by the size of xm2c3 in
the stack's schematic, which now cancels M2's kick only without wiring, so it has to be
set against the extracted netlist once signoff/dacq.toml simulates the drawn channel.
