Decision logic
==============

dacq_decision (``rtl/dacq_decision.sv``) latches each channel's detections over one bit
period and declares a one when at least k of the four channels fired, with
k = 4 - KSEL. It runs from VDDD on the kit's sg13g2 standard cells. CLK is the bit
clock, 50 MHz for 50 Mbit/s return-to-zero, and its rising edges are the bit
boundaries.

Each channel has a toggle flop clocked by its own DET. A rising DET edge loads the
inverse of ``seen``, the flag as it was sampled at the last boundary, so the flag
differs from ``seen`` while an event waits, and further edges in the same bit load the
same value. At each boundary ``seen`` samples the flags and ``seen_last`` keeps the
previous sample. HIT is their difference, and BIT compares the number of hits with k.
KSEL passes through a two-flop synchroniser and one more register (``ksel_used``).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Pin
     - Direction
     - Function
   * - DET[3:0]
     - input
     - Channel detections (the channels' DOUT), one rising edge per event, asynchronous to CLK
   * - CLK
     - input
     - Bit clock, rising edge at each bit boundary
   * - RST_N
     - input
     - Asynchronous reset, active low, asserted and released with DET idle
   * - KSEL[1:0]
     - input
     - k = 4 - KSEL, asynchronous. Open pins are pulled to 0 by dacq_ksel (k = 4)
   * - HIT[3:0]
     - output
     - Channels with at least one detection in the previous bit
   * - BIT
     - output
     - 1 when the previous bit had at least k hits

Timing of a bit
---------------

Bit n covers the time from boundary n to boundary n + 1. After boundary n + 1, HIT and
BIT give bit n until boundary n + 2. They are decoded from registers, so they glitch
briefly after each boundary and settle within 4 ns of the CLK edge at the CLK pin,
which the flow times as an output delay of 16 ns.

- A DET edge more than 1 ns from a boundary counts in its own bit.
- A DET edge within 1 ns of a boundary counts in exactly one of the two bits.
- Any number of edges of one channel in one bit give one hit.
- A KSEL change made inside bit m is sampled at boundary m + 1 and sets k for bit
  m + 2, whose decision appears after boundary m + 3. The first two decisions after
  reset use k = 4.

Clock domain crossings
----------------------

DET is asynchronous to CLK, and each toggle flop is a clock domain of its own. The
flow's SDC (``flow/dacq_decision.sdc``) declares one clock for each DET pin and treats
the crossings as follows.

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Crossing
     - Scheme
     - Constraint
   * - flag to ``seen`` (DET to CLK)
     - ``seen`` is the only flop that samples a flag, and HIT, BIT and the toggle
       flop's next value are all decoded from it
     - ``set_max_delay 1.0`` with hold dropped
   * - ``seen`` to the toggle flop (CLK to DET)
     - The next DET edge of the channel comes at least one dead time (8 ns) later
     - ``set_max_delay 1.0`` with hold dropped
   * - KSEL to ``ksel_meta``
     - Two-flop synchroniser
     - false path
   * - RST_N
     - Asserted and released with DET idle, when every flop but the KSEL
       synchroniser reloads its reset value
     - false path

The two bounds keep the sampling window within 1 ns of each boundary. An edge inside
the window of ``seen`` may leave it metastable. Its value is read by HIT and BIT
outputs that settle in 4 ns and by the toggle flop at the next DET edge of the same
channel, which comes at least 8 ns later, so the flop has several nanoseconds to
settle. No mean time between failures was computed, and metastability is not
simulated.

The first version sampled each flag three times, into an acknowledge flop, HIT and
BIT, in parallel. Its first flow run (slow corner, 5 % derate) had 1.18 ns from DET to
BIT's D pin through the count, 0.12 ns beyond the 1 ns bound, while the acknowledge
flop saw the flag after about 0.3 ns. An edge between those two arrivals was taken by
the acknowledge flop and missed by BIT, so the decision never counted it. The single
sampling flop removes that window, and the outputs are now decoded after it. The
behaviour at each boundary is otherwise unchanged, and the directed testbench
(``tests/cases/decision``) passes unmodified.

Verification
------------

Three command benches in ``signoff/dacq.toml`` stand for the logic. The first two are
zero-delay Icarus runs of the RTL.

- ``logic_bench`` (``benches/logic.py bench``) draws 1,280 bits of detections with a
  fixed seed, has ``model/decision.py`` write the expected HIT and BIT of each bit, and
  checks the RTL against them in ``benches/logic_bench.sv``. KSEL steps through 0, 1,
  2, 3 and open in random order every 20 to 60 bits, changing in the middle of a bit.
  Bits without an edge near a boundary must match the model exactly. Every few bits
  one to four channels get an edge within 1 ns of a boundary (on it, 1 ps or 0.5 ns
  or 1 ns either side, or drawn at random), and that pair of bits must match one of
  the outcomes in which each such edge counts in exactly one of the two bits. An x or
  z on an output fails its bits. The generator refuses a stimulus with fewer than
  1,000 checked bits, 100 near edges, 100 repeated edges in one bit, 10 KSEL changes
  or 100 bits for each KSEL value.
- ``logic_reset`` (``benches/logic.py reset``) leaves KSEL undriven and DET low, asserts
  reset and runs 22 clocks after its release. Any x or z on HIT or BIT counts, at each
  clock and at any change in between.
- ``logic_flow`` (``flow/logic_flow.py``) runs the kit's stock OpenROAD flow
  (``flow/config.mk``) and then times the routed layout in one OpenROAD session per
  corner with the flow's extracted parasitics.

The planted fault ``tests/faults/ksel_decode.patch`` decodes k = KSEL + 1. It is
listed as a ``[[fault]]`` of ``logic_bench``. The whole fault run reruns every analog
row, so it was not run with ``signoff run --only faults``. Instead the patched copy of
the RTL was run through ``benches/logic.py bench`` by hand, which gave 594 failures in
1,278 checks. The pytest cases in ``tests/test_logic_bench.py`` repeat this, and also
catch a KSEL path one register short.

The top bench (``signoff sim signoff/dacq.toml top --corner typical --samples 0``),
which runs this RTL in d_cosim beside the four channels on transistors, gave
``errors = 0`` on the circuit of commit 2c170fe. It was not run at the other corners
or under mismatch.

Flow
----

The flow synthesises with yosys (read_slang) and places and routes on a 134.4 by
136.08 um die with a 90.24 by 90.72 um core, which the platform's power grid needs for
its TopMetal1 straps. It repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners with a 5 % derate early and late, 50 ps of setup and hold
margin and a fixed detailed-routing seed (``OR_SEED = 1``). Fill uses
``sg13g2_fill_1`` and ``sg13g2_fill_2`` only. The flow's work stays in the run
folder, and a run takes about two minutes on two cores.

Violations are the detailed router's DRC count, the antenna check of the final layout
and the markers of the kit's KLayout deck (``sg13g2_minimal.lydrc``). The deck's
global density and 800 um window coverage rules are left out of the count, because
they are met on the whole chip with its fill, not on a block of this size. The flow's
``make lvs`` fails as installed and was not run.

Results
-------

The figures come from ``signoff sim signoff/dacq.toml logic_flow --out
build/logic_logic_flow``, and the bench figures from the same command with
``logic_bench`` and ``logic_reset``, all on the RTL described here. The two path
figures come from ``report_checks`` on the same routed layout, read as the flow script
reads it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Limit
     - slow
     - fast
   * - Setup slack (``logic_flow.setup_slack_ns``)
     - at least 0
     - 0.122 ns
     - 0.639 ns
   * - Hold slack (``logic_flow.hold_slack_ns``)
     - at least 0
     - 0.280 ns
     - 0.118 ns
   * - Derate (``logic_flow.derate_pct``)
     - at least 5 %
     - 5 %
     - 5 %
   * - Violations (``logic_flow.violations``)
     - 0
     - 0
     - 0
   * - ``seen`` to the toggle flop's D, against 1 ns
     -
     - 0.67 ns
     - 0.28 ns
   * - CLK pin to BIT settled, against 4 ns
     -
     - 1.80 ns
     - 0.75 ns

The setup figure is set by the CLK to DET crossing and the hold figure by the KSEL
synchroniser. The layout has 18 flops and 34 other cells (1,203 um2 with buffers, 15 %
of the core). ``logic_bench`` printed ``failures = 0`` and ``checks = 1278``, and
``logic_reset`` printed ``unknown_outputs = 0``.
