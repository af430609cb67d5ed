Channel model
=============

The channel model (``model/channel.py``) is an event-driven Python model of one to four
channels. It turns photons, dark counts, afterpulses and crosstalk into DOUT edges, with
the timing of the transistor channel at the same corner and SPAD figures from the
literature. Two command benches use it. ``arrivals`` counts the same seeded arrivals on
the transistor channel and on the model, and ``ber`` finds the light that the four
channels need for a bit-error ratio of 2e-3.

Cycle
-----

Each channel keeps the time ``d`` of its last detection (the cathode falling through
VQ - 0.2 V) and the time ``T`` of its last trip. A carrier at time ``t`` starts an
avalanche if its mark ``u`` lies below the detection probability at the excess bias that
the SPAD junction has at that moment::

    u < PDP(V_rest - dV(t - d))

``dV`` is the recharge curve, the junction's drop below its level at rest, read from the
transistor run. The model treats the SPAD as busy, and every carrier as lost, from the
avalanche until the junction's lowest point. An avalanche at ``t`` then sets::

    d'   = max(t + t_pd, d + t_m2)
    DET  = d' + t_dd + jitter
    DET  = T           if DET < T
    DET  = T + t_tr    if T <= DET < T + t_tr
    d    = DET - t_dd
    T    = DET + t_ramp
    DOUT = DET + t_do

The first line holds a photon that arrives in recharge until M2 opens, because M2 keeps
the cathode up against the avalanche. The last trip samples DET, so a DET edge before it
quenches again from the trip, and one after it waits for re-arm. The dead time is
``t_dd + t_ramp + t_tr``, and a channel whose recharge curve stays below breakdown until
re-arm is a non-paralysable counter. A photon that comes after the junction is back
above breakdown but before M2 opens is counted late, at ``d + t_m2 + t_dd + t_do``, and
starts the next cycle from there.

Timing
------

``model/timing.py`` reads the timing from one run of the channel bench's deck
(``benches/channel_event.sp``, through ``benches/channel.sp``) on the cells that signoff
supplies at the corner. The model uses the first photon's event.

.. list-table::
   :header-rows: 1

   * - Symbol
     - From
     - To
     - Typical
   * - ``t_pd``
     - trigger at half height
     - detection
     - 0.19 ns
   * - ``t_dd``
     - detection
     - DET at VDD/2
     - 1.46 ns
   * - ``t_do``
     - DET at VDD/2
     - DOUT at VDDD/2
     - 0.61 ns
   * - ``t_ramp``
     - DET at VDD/2
     - last trip (trip3 at VDD/2)
     - 8.34 ns
   * - ``t_tr``
     - last trip
     - re-arm (ready at VDD/2)
     - 0.34 ns
   * - ``t_m2``
     - detection
     - RCH_B rising through (VQ + VDD)/2
     - 9.52 ns
   * - ``dV``
     - detection
     - 2 ns after re-arm, SPAD junction against its level at the photon
     - back above breakdown at 6.86 ns

The typical column is from the ``ber`` run ``build/model_ber_final`` (schematic), which
gives a dead time of 10.14 ns.

The command fails if the channel is not armed at the photon, if one photon gives other
than one DOUT pulse, if the edges come out of order, or if the cathode does not come
within 50 mV of VQ. A broken event still reports its dead time, so the planted fault
below can read it.

Comparator noise
----------------

ngspice devices are silent in a transient, so the jitter is an estimate from ``.noise``.
``model/noise.sp`` biases the comparator with the bias block, its hold-off diode and the
divider, sweeps the cathode down from VQ until DET_HI rises, and runs ``.noise`` at that
point from the cathode to out2. RCH_B is held low, which keeps the sense keeper off,
because the keeper loop otherwise latches the operating point into a detection. The
output noise from 1 kHz to 100 GHz, divided by the low-frequency gain, is the threshold
noise. Divided by the cathode's slope at detection it gives the jitter. The run removes
KLU from the header, because KLU breaks ``.noise``, and first checks that an rppd
resistor gives its thermal noise (within 0.9 to 1.5 of sqrt(4kTR)).

SPAD figures
------------

The SPAD figures are those of the reference SPAD in *Integrated fiber optical receiver
reducing the gap to the quantum limit* (Zimmermann, Steindl, Hofbauer and Enne,
Scientific Reports, 2017). They are given there at quench voltages of 3.3 V and 6.6 V,
which we take as excess bias and interpolate linearly to the model's 4.0 V. All are in
``model/spad.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - At 3.3 V and 6.6 V
     - In the model, at 4.0 V
     - Section
   * - PDP at 635 nm
     - 22.4 %, 36.7 %
     - 25.4 %
     - Results
   * - Dark count rate
     - 21,500 /s, 35,500 /s
     - 24,470 /s
     - Results
   * - Afterpulsing at 9 ns dead time
     - 0.95 %, 5.1 %
     - 1.83 %, or 0.0564 trapped carriers per avalanche
     - Results
   * - Crosstalk, neighbouring SPADs
     - 0.45 %, 2.3 %
     - 0.84 %
     - Results
   * - Crosstalk, diagonal SPADs
     - 0.14 %, 0.60 %
     - 0.24 %
     - Results
   * - Excess bias
     - lowest BER at 50 Mbit/s return-to-zero
     - 4.0 V
     - Results (Experiments)
   * - Drift through the absorption zone
     - up to about 0.3 ns
     - uniform over 0 to 0.3 ns
     - Results
   * - Afterpulsing time constant
     - 8 ns, cited
     - 8 ns
     - introduction

The PDP rises steeply within about 1 V of breakdown and linearly above (Results). The
model rises linearly from zero at breakdown to the value of the line through the two
points at 1 V, and follows that line above. Dark counts, afterpulses and crosstalk carry
marks uniform below the PDP at rest, so their figures are rates of an armed channel and
fall with the PDP in recharge. Each avalanche traps a carrier with the probability
``APP(9 ns) exp(9 ns / 8 ns)`` and releases it after an exponential delay with an 8 ns
time constant. Crosstalk reaches the other channels at the same instant, with the
four SPADs in a square (0 to 1, 1 to 2, 2 to 3 and 3 to 0 neighbours).

The arrivals comparison uses the bench SPAD instead (``benches/spad.sp``): 4 V of excess
bias, an avalanche whenever the junction is above breakdown at some moment of the
trigger pulse (120 ps above half height), and no dark counts, afterpulsing, crosstalk or
drift.

Model against the channel
-------------------------

The ``arrivals`` bench (``benches/arrivals.py``) runs the channel timing first, then the
seeded list of 100 Poisson arrivals at 20 Mcounts/s on the transistor channel, and then
the model on the same list. It counts DOUT rising edges through VDDD/2 from 300 ns on
and prints ``rate_error_pct = 100 (model - channel) / channel``, which the
specification holds within 5 %. Each corner was run alone, as ``signoff sim
signoff/dacq.toml arrivals --corner CORNER``, and took 32 to 39 minutes of ngspice.

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - Channel
     - Model
     - ``rate_error_pct``
   * - typical
     - ``build/model_arrivals``
     - 89
     - 89
     - 0.0 %
   * - slow_hot
     - ``build/model_arrivals_slow_hot``
     - 85
     - 84
     - -1.18 %
   * - fast_cold
     - ``build/model_arrivals_fast_cold``
     - 90
     - 90
     - 0.0 %
   * - slow_cold
     - ``build/model_arrivals_slow_cold``
     - 88
     - 89
     - 1.14 %

The counts come from the schematic and from the model. The typical and slow_hot runs
were made on the hold-off before its ramp moved to 20 uA into 58 fF, and slow_cold and
fast_cold on the present one. At typical every DOUT edge of the model lies within
0.63 ns of the channel's, and the latest ones are photons held by M2. The model met no
re-quench from the last trip on these lists.

Each miss is a photon whose trigger meets the junction's return above breakdown within
30 ps, where the bench SPAD's latching decides. At slow_hot the model, which then looked
only at the start of the trigger and asked for 20 mV of excess bias, dropped such a
photon that the channel counted. The model now gives the bench's photons the trigger's
width and fires them at breakdown itself, and a recount from the saved waveforms of that
run, outside signoff, gives 85 and 85. The slow_cold and fast_cold runs used the present
model, and at slow_cold it counts such a photon that the channel dropped.

Bit-error ratio
---------------

The ``ber`` bench (``model/ber.py``) runs the channel timing and the comparator noise at
the corner, then the model of four channels with the reference SPAD, dark counts,
afterpulsing, crosstalk, drift and jitter. The link is 50 Mbit/s return-to-zero with
light spread evenly over the first 10 ns of a one and none in a zero, and the decision
(``model/decision.py``) needs all four channels (k = 4). It runs 60,000 seeded bits,
about 120 errors at 2e-3, so the ratio is resolved to 9 %. The light of every one is
drawn once for 20 detected photons per channel, and a mark threshold that scales with
the light picks the photons of each run, so more light only adds photons. A bracketed
search interpolates log BER against the light until the bracket is 0.05 photons wide.

``photons_per_one`` is the mean number of photons per channel per one that the SPAD
would detect at rest (incident photons times PDP). Beside it the bench prints the
Poisson limit of ideal channels, where a one is lost when a channel sees no photon::

    BER = (1 - (1 - exp(-m))^4) / 2,  so m = 6.906 at 2e-3

.. list-table::
   :header-rows: 1

   * - Corner
     - ``photons_per_one``
     - Dead time
     - ``t_m2``
     - Above breakdown
     - Threshold noise (estimate)
     - Jitter (estimate)
   * - typical
     - 6.98
     - 10.14 ns
     - 9.52 ns
     - 6.86 ns
     - 0.200 mV rms
     - 0.093 ps rms
   * - slow_hot
     - 7.19
     - 11.05 ns
     - 12.08 ns
     - 8.52 ns
     - 0.192 mV rms
     - 0.089 ps rms
   * - slow_cold
     - 6.99
     - 10.25 ns
     - 10.36 ns
     - 7.36 ns
     - 0.198 mV rms
     - 0.092 ps rms
   * - fast_cold
     - 6.99
     - 9.08 ns
     - 8.16 ns
     - 5.94 ns
     - 0.178 mV rms
     - 0.083 ps rms

These are model figures from the run ``build/model_ber_final`` (``signoff sim
signoff/dacq.toml ber --corner typical,slow_hot,slow_cold,fast_cold``), with the timing
from the schematic at each corner. The specification's stretch row asks for at most 8
photons per one, and every corner meets it. Each corner took about 85 s, of which the
channel run is about 60 s, the noise run 8 s and the search 11 to 18 s.

At typical, slow_cold and fast_cold the model lies within 0.1 photons of the Poisson
limit, which is the resolution of 60,000 bits. One detection per channel is all a one
needs, the 10 ns of dark after the light absorb the dead time, and four channels firing
at once in a zero are too rare to matter. The comparator noise adds well under a
picosecond of jitter, against the SPAD's 0.3 ns of drift, and the threshold noise is
a fraction of a millivolt. A one-off run of the model outside the bench, with the
typical timing of the run ``build/model_ber``, showed that switching off dark counts,
afterpulsing, crosstalk and drift moves the ratio by less than 2 % at 6.0 and 6.9
photons per one.

At slow_hot the junction is back above breakdown 8.5 ns after detection and M2 opens
12.1 ns after it. A second photon in a one is then held long enough that the cycle it
starts is still dead when the next bit's light begins. In a one-off run with the
slow_hot timing of the run ``build/model_ber_slow_hot`` and an ideal SPAD at 6.9 photons
per one, a one after a one was lost in 0.56 % of cases and a one after a zero in 0.37 %.

Planted fault
-------------

``tests/faults/ramp_cap_quarter.patch`` draws the hold-off's ramp capacitor at a quarter
of its size. Besides the channel bench's ``dead_time`` row, a second entry runs
``signoff sim signoff/dacq.toml model_timing --corner typical``, whose command fails
when the model's dead time leaves 8 to 12 ns. On a planted copy (run
``build/model_faultcopy``) the channel re-arms 6.79 ns after detection and fires a second
DOUT pulse, and the command prints ``model dead time 6.789 ns lies outside 8 to 12 ns``.
Without the patch the same extraction gives 10.14 ns in the run ``build/model_ber_final``,
and the command passes.

Limits
------

- The timing comes from the schematic, which carries no wiring now that the channel is
  drawn, because the configuration still simulates the schematic of every cell. The
  model has not been run on the extracted channel.
- A photon held by M2 gets its DOUT edge up to 0.63 ns early at typical. Just after
  re-arm the sequencer takes about 1.07 ns from DET to DOUT instead of 0.61 ns, which one
  event cannot show. Counts are not affected.
- A re-quench is given the recharge curve of a first event.
- The SPAD figures are the reference SPAD's at 25 C and do not follow the corner.
