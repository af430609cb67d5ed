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
climbs between them on one Metal4 riser.

The devices of a row that belong to no matched set are placed so that each lies near
the mean position of the devices that share its nets. Rails (nets on more than 12
devices) do not steer the placement, and the timing nets (the ramp, QN, DET, DET_HI,
KEEP, RCH_B, QP, RCH, PRE, CATH and the comparator's sense node) pull twelve times as
hard as the others.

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

Inside the hold-off, the ladder, the level and bias capacitors and the bias units lie at
the bottom, away from the corridor. The ramp's devices fill three neighbouring rows, and
the sequencer, the output drivers and the small VDDD well lie at the top, next to the
corridor. The comparator has its VQ row at the corridor and its mirror units at the top.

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
     - 172.0 x 254.0
     - 43,693
   * - dacq_shift_up
     - two NMOS rows, VDD well, VQ well
     - 137.9 x 95.0
     - 13,094
   * - dacq_stack
     - NMOS, VDD well, VQ well
     - 60.4 x 64.9
     - 3,918
   * - dacq_comparator
     - VQ well, NMOS logic, input pair and reference, mirror units
     - 142.0 x 86.7
     - 12,312
   * - dacq_shift_dn
     - VDD well, NMOS, VQ well
     - 116.3 x 65.0
     - 7,554
   * - dacq_channel
     - all of the above
     - 324.1 x 358.0
     - 116,044
   * - dacq_bias
     - mirror units, NMOS and PMOS (not in the channel)
     - 71.5 x 26.5
     - 1,893

The single column that came before was 219.4 x 620.9 um (136,242 um2). The hold-off grew by
the 10 fF capacitor on qn_settled after the extracted runs below, which were made on the
313.0 x 359.0 um drawing (112,383 um2); the new drawing passed DRC and LVS again.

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

After ``make layout``, the floorplan was tried with ``signoff run signoff/channel.toml
--only lvs,pex -j 2`` and its extracted netlist read net by net. The final drawing was
checked with ``signoff run signoff/channel.toml -j 2`` (run channel, 3 min 54 s on two
cores), which ended in SIGNOFF FAIL on the dead-time row alone. It ran against the
hold-off schematic with 8u/2u ramp sources, a 2u clear switch and a 6.2 um ramp
capacitor.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in dacq_channel or dacq_bias (the kit's KLayout deck, one thread)
   * - lvs
     - dacq_channel: 369 devices and 7 ports match; dacq_bias: 7 devices and 7 ports
   * - pex
     - 2,953 fF of wiring in dacq_channel and 58 fF in dacq_bias, capacitance only
   * - spec, dead_time
     - 13.06 ns (fast_cold) to 16.17 ns (slow_hot) against 8 to 12 ns, missed at every corner
   * - faults
     - m5_half_fingers caught by LVS (xstack/xm5b W=18 in the schematic, W=9 in the layout)

The schematic reference below comes from ``signoff sim signoff/channel.toml channel
--corner typical --schematic`` on the same schematics. Antenna and density rules were not
run, nor was resistance extracted.

Wiring of the timing nets
-------------------------

Each figure is the sum of the extracted wiring capacitors on the net, to every other
net, without the devices' own capacitance. The single column's figures are from its last
run, when the ramp capacitor was 4.4 um square.

.. list-table::
   :header-rows: 1

   * - Net
     - Single column (fF)
     - Two bands (fF)
     - Aim (fF)
   * - xholdoff.ramp
     - 31.9
     - 29.6
     - under 5
   * - QN
     - 102.1
     - 62.2
     - under 30
   * - DET
     - 86.7
     - 43.5
     - under 20
   * - DET_HI
     - 44.0
     - 32.1
     - under 15
   * - KEEP
     - 35.5
     - 21.8
     - under 20
   * - RCH_B
     - 61.2
     - 52.3
     - under 30
   * - QP
     - 42.5
     - 28.4
     - under 20
   * - RCH
     - 29.9
     - 42.7
     - under 20
   * - PRE
     - 36.3
     - 32.7
     -
   * - CATH
     - 35.1
     - 33.7
     -
   * - xcomparator.sense
     - 18.3
     - 18.6
     - as small as possible
   * - xstack.nr
     - 43.6
     - 46.0
     -

No net meets its aim yet, and KEEP comes closest. About 12 fF of the ramp's wiring lies in the devices' own
drawing, where the ramp couples to pbias in the source units (3.4 fF), to tail1 in the
first input pair (2.9 fF) and to the drains of both input pairs (6.7 fF). The rest is the
ramp's tracks in three channels and the riser between them, because its devices sit in
three wells. RCH rose because the up-shifter takes it in its bottom rows, under the stack.

Extracted timing
----------------

The channel bench on the extracted channel gives, at typical and over the four corners:

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, typical
     - Extracted, typical
     - Extracted, four corners
     - Limit
   * - quench_delay_ns
     - 1.77
     - 2.86
     - 2.40 to 3.77
     - at most 2.5
   * - dead_time_ns
     - 10.14
     - 14.59
     - 13.06 to 16.17
     - 8 to 12
   * - ramp_ns (DET to the last trip)
     - 8.34
     - 11.62
     - 10.58 to 12.23
     -
   * - detect_to_det_ns
     - 1.46
     - 2.34
     - 1.99 to 3.01
     -
   * - recharge_ns
     - 2.55
     - 7.96
     - 3.05 to 9.41
     - at most 3.0
   * - nonoverlap_ns
     - 0.34
     - 0.05
     - -0.05 to 0.09
     - at least 0.1
   * - cath_offset_mv
     - -1.0
     - -35.0
     - -46.7 to -19.6
     - -20 to 20

The single column gave 3.32 ns, 20.32 ns, 7.73 ns, -0.27 ns and -30.9 mV for the same
figures at typical, with the smaller ramp capacitor and sources. The ramp's wiring is now
about half of the 57.7 fF of xcap, so the ramp still runs about 40 % long. The keepers
release only about 0.05 ns before M2 closes. We have not traced the cathode offset and
the slow recharge. The nets nearest to them are xstack.nr (46 fF) and RCH_B, which M2's
compensation (xm2c1 to xm2c3) balances in the schematic.
