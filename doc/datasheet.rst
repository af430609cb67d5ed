DACQ datasheet
==============

DACQ is a four-channel active-quench front end for external single-photon avalanche
diodes on IHP SG13G2. Each channel holds its SPAD cathode at the quench rail VQ, twice
the core supply, and switches it over the whole 6.0 to 6.6 V with sg13_hv devices
rated for 3.3 V, each behind a cascode gated at VMID = VQ/2. A channel detects an
avalanche as a 200 mV drop, quenches it, holds off, pre-charges and recharges the
cathode and re-arms within 8 to 12 ns. The decision logic latches each channel's
detections over a 20 ns bit and declares a one when k of the four channels fired.

Every figure below names its source: the schematic (transistors with junction areas,
no wiring), the extracted layout, or the Python model. Figures from ``signoff sim``
were taken on the circuit of commit 170f8c4 unless a row says otherwise. The limits are
the specification's, and open items are listed in ``signoff/pending``.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Domain
     - Function
   * - CATH0 to CATH3
     - VSS to VQ
     - SPAD cathodes. Each anode is held outside the IP at VQ less the breakdown voltage and the excess bias
   * - VQ
     - supply
     - Quench rail, 6.0 to 6.6 V
   * - VDD
     - supply
     - Core supply, 3.0 to 3.3 V, and the floor of the upper domain
   * - VDDD
     - supply
     - Logic supply of the standard cells and the DOUT buffers, 1.08 to 1.32 V
   * - VSS
     - ground
     - Ground and substrate
   * - IBIAS
     - VDD
     - 20 uA bias current into the pin
   * - KSEL0, KSEL1
     - VSS to VDDD
     - k = 4 - KSEL. Pulled to VSS inside (dacq_ksel), so open pins give k = 4
   * - DOUT0 to DOUT3
     - VDDD
     - One pulse a detection, the channel's DET input to dacq_decision
   * - CLK, RST_N
     - VDDD
     - Bit clock (rising edge at each bit boundary) and asynchronous reset of dacq_decision
   * - BIT, HIT[3:0]
     - VDDD
     - Decision of the previous bit and the channels that fired in it (doc/logic.rst)

Supplies and start-up
---------------------

VQ must stay at most 2 VDD + 0.3 V at all times, so VDD comes up first and goes down
last. Every bench powers the circuit up from 0 V without an operating point (VDD in
4 ns, VQ from 1 to 5 ns) and checks that every channel is armed at its first photon.
A channel that finds its cathode low at power-up quenches once and re-arms through its
hold-off (18 ns after the start in the threshold run of fast_cold sample 18, on the
hold-off of commit a901c6d). The
channel bench and the top bench place their first photon 300 ns and 100 ns after the
start. The power-up and power-down ramps at 1 and 10 us (``make powerup``) have not
been run on this circuit.

The upper domain returns its current into VDD. In the power run at typical one channel
and the bias block draw 91 uA from VDD at rest, but VDD takes back spikes of up to
13.4 mA for a few hundred picoseconds at the quench and recharge edges
(``vdd_sink_peak_ma``), so VDD needs local decoupling next to the IP. At rest, four
armed channels and the bias block draw 28 uA from VDD at typical but return 31 uA into
it at slow_hot (``vdd_idle_ua`` of the top bench). Both figures are from the clean-clone
CI run of commit 0f1bc30. VDD's regulator must therefore be able to sink current, or
VDD must be loaded by other circuits on the chip.

Operation
---------

The cathode rests at VQ behind the PMOS active resistor. A photon starts an avalanche
and the comparator, which senses the cathode through a PMOS clamp, fires at about
200 mV below VQ. DET_HI is shifted down to DET, which starts the hold-off ramp and
raises QN, so the NMOS quench switch pulls the cathode to ground behind its cascode. At
the ramp's first trip QN falls, PRE lifts the cathode to about VMID - Vtn through the
NMOS cascode, the keepers of the inner nodes release and the recharge switch closes.
RCH_B opens the recharge switch once DET has fallen, and the channel re-arms at the
ramp's last trip. A photon that arrives while the cathode is still recharging is
counted with a fresh DOUT pulse.

.. image:: event.png

The figure shows the cathode, QN, RCH_B and DOUT over one event at typical, slow_hot
and fast_cold (schematic, ``doc/plot_event.py`` on the channel runs of ``signoff sim
signoff/dacq.toml channel`` on commit 0f1bc30).

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 26 20

   * - Figure
     - Limit
     - Typical
     - Range over the corners
     - Source
   * - Detection threshold below VQ
     - 140 to 260 mV
     - 184 to 218 mV
     - 162 mV (fast_cold) to 243 mV (slow_hot), 30 mismatch samples at each of the four corners, all completed
     - schematic, threshold bench, 120 samples, clean-clone CI run of commit 0f1bc30
   * - Detection to quench onset
     - at most 2.5 ns
     - 1.87 ns
     - 1.58 ns (fast_cold) to 2.43 ns (slow_hot)
     - schematic, channel bench, clean-clone CI run of commit 0f1bc30
   * - Dead time
     - 8 to 12 ns
     - 10.27 ns
     - 9.21 ns (fast_cold) to 11.20 ns (slow_hot)
     - schematic, channel bench, the same run
   * - Dead time, extracted
     - 8 to 12 ns
     - 14.55 ns
     - 13.03 ns (fast_cold) to 16.12 ns (slow_hot), missed
     - extracted, ``signoff run signoff/channel.toml``, the same run
   * - Recharge to within 50 mV of VQ
     - at most 3.0 ns
     - 2.35 ns
     - 1.93 ns (fast_cold) to 3.08 ns (slow_hot), missed at slow_hot
     - schematic, channel bench, the same run
   * - Keeper lead before QN
     - at least 0.1 ns
     - 0.80 ns
     - 0.66 to 1.08 ns
     - schematic, channel bench, the same run
   * - Keeper non-overlap before M2
     - at least 0.1 ns
     - 0.39 ns
     - 0.34 to 0.52 ns
     - schematic, channel bench, the same run
   * - Cathode at M2 closing
     - at least 1.5 V
     - 2.02 V
     - 1.75 to 2.07 V
     - schematic, channel bench, the same run
   * - Cathode offset 5 ns after re-arm
     - within 20 mV
     - +5.9 mV
     - -9.5 to +15.8 mV
     - schematic, channel bench, the same run
   * - Power per channel at 20 Mcounts/s
     - at most 3.5 mW
     - 3.49 mW
     - typical only
     - schematic, power bench, the same run
   * - Four channels and logic, errors
     - 0
     - 0
     - 0 at the four corners and in 5 mismatch samples at each
     - schematic with the RTL in d_cosim, top bench, 24 runs of the clean-clone CI run of commit 0f1bc30
   * - Four channels and logic, twelve bits, errors
     - 0
     - 0
     - typical only
     - schematic with the RTL in d_cosim, ``make top12`` on the circuit of commit 170f8c4
   * - MOS gate voltage over 100 events
     - at most 3.6 V
     - 3.61 V, missed
     - 3.30 V (slow_cold) to 3.61 V (typical and fast_cold), missed
     - schematic, arrivals bench, clean-clone CI run of commit 0f1bc30
   * - MOS drain-source voltage over 100 events
     - at most 4.0 V
     - 3.84 V
     - 3.56 V (slow_hot) to 3.88 V (fast_cold)
     - schematic, arrivals bench, the same run
   * - Nodes outside their domain at rest
     - 0
     - 0
     - 0 in the armed, quench and recharge states
     - schematic, rest bench
   * - Logic bench failures
     - 0
     - 0 of 1278 checked bits
     - one zero-delay run
     - RTL, logic_bench
   * - Unknown outputs after reset
     - 0
     - 0
     - KSEL undriven
     - RTL, logic_reset
   * - Logic setup and hold slack
     - at least 0
     - 0.122 ns setup (slow), 0.118 ns hold (fast)
     - 5 % derate, no route violation
     - routed logic, logic_flow

The channel bench splits the dead time at typical into detection to DET (1.46 ns),
the ramp from DET to the last trip (8.35 ns) and the last trip to re-arm (0.34 ns).
The recovery bench places photons by the cathode's state (early and late in
recharge, in nine 50 ps steps around the last trip, and 0.5 ns after re-arm), and each
gives exactly two DOUT pulses and re-arms at the four corners, with no runt on QN or
RCH_B. The crossings of the supply, temperature and passive corners are in
doc/crossings.rst.

Stretch rows. A dead time under 9 ns for 100 Mbit/s is not reached (9.21 to 11.20 ns,
schematic). A bit-error ratio of 2e-3 at 50 Mbit/s return-to-zero with k = 4 needs
6.99 mean detected photons per channel per one at typical and 6.99 to 7.20 over the
four corners, against at most 8 and a Poisson limit of 6.91 (model with the reference
SPAD, ``ber`` bench, 60,000 bits, timing from the channel run at each corner,
clean-clone CI run of commit 0f1bc30).

Model
-----

The Python model of one channel (doc/model.rst) takes its timing from a channel run at
each corner and its SPAD figures from the reference documents. On the arrivals bench's
100 seeded arrivals at 20 Mcounts/s its count is within 1.2 % of the transistor channel's at the four corners (rate_error_pct 0 % at typical, slow_hot and fast_cold, -1.14 % at slow_cold (clean-clone CI run of commit 0f1bc30). Earlier runs on the hold-off before the 58 fF ramp were within 1.2 % at the
four corners. The comparator's input noise from .noise gives a
threshold spread of about 0.2 mV rms and a jitter under 0.1 ps rms, printed as
estimates, because ngspice has no periodic noise analysis.

.. image:: count_rate.png

Counted rate against photon rate (model with the bench SPAD and the typical timing of
the ``ber`` run, with the transistor channel's count on 100 arrivals at 20 Mcounts/s,
``doc/plot_model.py``). Above about 30 Mcounts/s the model counts more than a
non-paralysable counter, because a photon in late recharge is counted once M2 lets go,
before a whole dead time has passed.

.. image:: bit_errors.png

Bit-error ratio against the mean detected photons per one (model, reference SPAD,
20,000 bits a point, same script).

Layout
------

.. image:: ../layout/dacq_channel.png

One channel is drawn flat (327 by 394 um, 128,985 um2) from the schematics by
``layout/dacq_channel.py``. It has no DRC error in the kit's KLayout deck and matches
its schematic in LVS (375 devices). Its extracted timing misses (doc/layout.rst has the
wiring of each timing net), so the rows above marked schematic are not yet met on the
drawn channel.

Open items
----------

- The extracted channel's timing: dead time, quench delay, recharge and the cathode
  offset (signoff/channel.toml and doc/layout.rst).
- Recharge at slow_hot (3.08 ns), schematic. A wider recharge switch meets it but takes
  the power over 3.5 mW.
- Gate voltage over 100 events: 3.61 V on the down-shifter's branch cascode in an event
  whose photon lands 8.2 ns into the dead time of the one before, at typical and
  fast_cold.
- The power-up and power-down ramps at 1 and 10 us.
