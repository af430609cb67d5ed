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
no wiring), the extracted layout, or the Python model. Schematic figures come from the
clean-clone CI run of commit 0616897 (``signoff/dacq.toml`` at the four corners), and
extracted ones from ``signoff sim`` runs of the benches of ``signoff/channel.toml`` at each
corner on commit a06fdfa, whose circuit and drawing are the same, unless a row says
otherwise. The limits are the specification's, and open items are listed in
``signoff/pending``.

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
While VQ ramps, a channel fires repeatedly, because its cathode lags VQ by more than the
threshold, and it is armed once VQ has settled. DOUT and the decision are valid only after
that. The channel bench and the top bench place their first photon 300 ns and 100 ns after the
start. The power-up and power-down ramps at 1 and 10 us (``make powerup``) have not
been run on this circuit.

The upper domain returns its current into VDD, and the comparator's tail returns its
current there too. In the power run at typical one channel and the bias block draw 35 uA
from VDD at rest and 94 uA on average at 20 Mcounts/s, but VDD takes back spikes of up to
12.9 mA for a few hundred picoseconds at the quench and recharge edges
(``vdd_sink_peak_ma``), so VDD needs local decoupling next to the IP. At rest, four armed
channels and the bias block return 211 uA into VDD at typical (``vdd_idle_ua`` of the top
bench). VDD's regulator must therefore be able to sink current, or VDD must be loaded by
other circuits on the chip.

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
counted with a fresh DOUT pulse. Its quench waits for the re-arm, so its avalanche lasts
until then and its DOUT comes later, and a further photon in that time is not counted
separately.

.. image:: event.png

The figure shows the cathode, QN, RCH_B and DOUT over one event at typical, slow_hot
and fast_cold (schematic, ``doc/plot_event.py`` on the channel runs of ``signoff sim
signoff/dacq.toml channel`` on the circuit of commit cf5a2d0).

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
     - 179 to 211 mV
     - 158 mV (fast_cold) to 232 mV (slow_hot), 30 mismatch samples at each of the four corners, all completed
     - schematic, threshold bench, 120 samples
   * - Detection to quench onset
     - at most 2.5 ns
     - 1.27 ns
     - 1.16 ns (fast_cold) to 1.55 ns (slow_hot)
     - schematic, channel bench
   * - Detection to quench onset, extracted
     - at most 2.5 ns
     - 1.79 ns
     - 1.60 ns (fast_cold) to 2.22 ns (slow_hot)
     - extracted, channel bench of signoff/channel.toml
   * - Detection to quench onset, photon after a second at rest
     - at most 2.5 ns
     - 1.79 ns
     - 1.60 ns (fast_cold) to 2.23 ns (slow_hot), 1.16 to 1.54 ns on the schematic
     - extracted, idle bench of signoff/channel.toml
   * - Dead time
     - 8 to 12 ns
     - 9.70 ns
     - 8.83 ns (fast_cold) to 10.29 ns (slow_hot)
     - schematic, channel bench
   * - Dead time, extracted
     - 8 to 12 ns
     - 13.00 ns, missed
     - 11.75 ns (fast_cold) to 14.10 ns (slow_hot), missed at three corners
     - extracted, channel bench of signoff/channel.toml
   * - Recharge to within 50 mV of VQ
     - at most 3.0 ns
     - 1.92 ns
     - 1.60 ns (fast_cold) to 2.45 ns (slow_hot)
     - schematic, channel bench
   * - Recharge to within 50 mV of VQ, extracted
     - at most 3.0 ns
     - missed
     - missed at every corner (M2's turn-off lifts the cathode above VQ + 50 mV; the figures count only VQ - 50 mV)
     - extracted, channel bench of signoff/channel.toml
   * - Keeper lead before QN
     - at least 0.1 ns
     - 0.38 ns
     - 0.35 to 0.48 ns
     - schematic, channel bench
   * - Keeper non-overlap before M2
     - at least 0.1 ns
     - 0.21 ns
     - 0.19 to 0.26 ns (0.21 to 0.40 ns extracted)
     - schematic and extracted, channel bench
   * - Cathode at M2 closing
     - at least 1.5 V
     - 1.90 V
     - 1.61 to 1.98 V
     - schematic, channel bench
   * - Cathode offset 5 ns after re-arm
     - within 20 mV
     - +3.4 mV
     - -10.6 to +11.9 mV (-46.5 to -18.7 mV extracted, missed)
     - schematic and extracted, channel bench
   * - Power per channel at 20 Mcounts/s
     - at most 3.5 mW
     - 3.08 mW
     - typical only (3.72 mW extracted, missed)
     - schematic and extracted, power bench
   * - Four channels and logic, errors
     - 0
     - 0
     - 0 at the four corners and in 5 mismatch samples at each
     - schematic with the RTL in d_cosim, top bench, 24 runs
   * - Four channels and logic, twelve bits, errors
     - 0
     - 0
     - typical only
     - schematic with the RTL in d_cosim, ``make top12`` on the circuit of commit 170f8c4
   * - MOS gate voltage over 100 events
     - at most 3.6 V
     - 3.59 V
     - 3.28 V (slow_cold) to 3.59 V (typical). The extracted channel misses the row at typical and fast_cold: m2_safe in the hold-off rises above VDD, so xar3 sees more than 3.6 V gate to source and xms5 and xms6 gate to drain
     - schematic, arrivals bench
   * - MOS drain-source voltage over 100 events
     - at most 4.0 V
     - 3.84 V
     - 3.55 V (slow_hot) to 3.96 V (fast_cold). The extracted channel misses the row at typical and fast_cold: the PMOS cascodes xpa and xpb of xrch and xqn in dacq_shift_up see more than 4.0 V
     - schematic, arrivals bench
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

The channel bench splits the dead time at typical into detection to DET (0.96 ns),
the ramp from DET to the last trip (8.41 ns) and the last trip to re-arm (0.33 ns). The
recharge at slow_hot splits into QN falling to M2 on (0.89 ns) and M2 on to the cathode
within 50 mV of VQ (1.56 ns).
The recovery bench places photons by the cathode's state (early and late in
recharge, in nine 50 ps steps around the last trip, and 0.5 ns after re-arm), and each
gives exactly two DOUT pulses and re-arms at the four corners, with no runt on QN or
RCH_B. The crossings of the supply, temperature and passive corners are in
doc/crossings.rst.

Stretch rows. A dead time under 9 ns for 100 Mbit/s is reached at fast_cold only (8.83 to
10.29 ns, schematic). A bit-error ratio of 2e-3 at 50 Mbit/s return-to-zero with k = 4 needs
6.99 mean detected photons per channel per one at typical and 6.97 to 6.99 over the
four corners, against at most 8 and a Poisson limit of 6.91 (model with the reference
SPAD, ``ber`` bench, 60,000 bits, timing from the channel run at each corner).

Power
-----

The power bench runs one channel with the bias block at 20 Mcounts/s (20 photons in 1 us,
typical) and splits each supply into its idle part, the armed channel before the first
photon, and the charge drawn by the events. VDD counts as zero power when its mean
current flows back into the supply.

.. list-table::
   :header-rows: 1

   * - Part
     - Schematic
     - Extracted
   * - VQ at rest (159 uA schematic, 218 uA extracted)
     - 1.05 mW
     - 1.44 mW
   * - VQ per event (13.0 pC schematic, 14.7 pC extracted)
     - 1.72 mW
     - 1.95 mW
   * - VDD at rest
     - 0.12 mW
     - -0.08 mW
   * - VDD per event (2.9 pC schematic, 6.3 pC extracted)
     - 0.19 mW
     - 0.42 mW
   * - VDDD
     - 0.001 mW
     - 0.001 mW
   * - Total, against at most 3.5 mW
     - 3.08 mW
     - 3.72 mW

The schematic figures are ``signoff sim signoff/dacq.toml power --corner typical`` on the
circuit of commit a06fdfa, and the extracted ones the same bench on the drawn channel and
bias block (a configuration like signoff/channel.toml with the power bench added). The
difference of 0.64 mW is the wiring's: about 3,000 fF, charged at each event, and the
drawn channel's cathode resting 34 mV under VQ between events, which moves the
comparator's pair off its rest point and raises the idle current from VQ. The largest
share is still the charge from VQ per event, about three times the cathode's own.

Model
-----

The Python model of one channel (doc/model.rst) takes its timing from a channel run at
each corner and its SPAD figures from the reference documents. On the arrivals bench's
100 seeded arrivals at 20 Mcounts/s its count is within 2.2 % of the transistor channel's
at the four corners (rate_error_pct -2.17 % at typical and 0 % at slow_hot, slow_cold and
fast_cold, schematic, arrivals bench). The comparator's input noise from .noise gives a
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

One channel is drawn by ``layout/dacq_channel.py`` (350 by 280 um, 98,095 um2), each block
a cell of its own placed around the loop, from the schematics. It has no DRC error in the
kit's KLayout deck and matches its schematic in LVS (375 devices). It misses its own
budgets of 45,000 um2 and 1,200 fF of wiring (3,020 fF), and its extracted dead time,
recharge, cathode offset, stress and power miss (doc/layout.rst has the wiring of each timing
net). The kit's own KLayout LVS deck (``make lvs-klayout``) does not match, because it
extracts every tap as a device and the schematics have none.

Open items
----------

- The extracted channel's dead time (13.00 ns at typical, 14.10 ns at slow_hot), its
  recharge at every corner and its cathode offset, set by the first timer's trip
  comparators and by M2's turn-off compensation (signoff/channel.toml, doc/layout.rst).
- The extracted channel's stress rows, missed at typical and fast_cold.
- The drawing's area and wiring budgets.
- Power on the drawn channel, 3.72 mW.
- The sign-off still simulates the schematics in signoff/dacq.toml.
- The power-up and power-down ramps at 1 and 10 us. On 1 and 10 us VQ ramps the channel
  fires repeatedly while VQ rises and ends armed.
