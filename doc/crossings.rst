Crossing runs
=============

The four sign-off corners tie the supply, the temperature and the passives to the
transistor corner. We ran the channel bench and the threshold bench (no mismatch)
once at the four crossings that the specification's ranges also allow. The corners
are defined in benches/recorded.toml and the run is ``make crossings`` (schematic,
circuit of commit a901c6d, 2026-12-21).

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS, VDD, temperature, passives
     - Threshold (mV)
     - Quench delay (ns)
     - Dead time (ns)
     - Recharge (ns)
     - Keeper lead (ns)
     - Non-overlap (ns)
     - Cathode at M2 (V)
     - Offset 5 ns after re-arm (mV)
   * - ff_hot_low
     - ff, 3.0 V, 85 C, bcs
     - 180.5
     - 1.88
     - 9.80
     - 2.64
     - 0.74
     - 0.39
     - 1.85
     - 17.7
   * - ss_cold_high
     - ss, 3.3 V, -20 C, wcs
     - 213.8
     - 1.84
     - 11.24
     - 2.77
     - 0.72
     - 0.34
     - 1.98
     - -17.9
   * - ss_fast_passives
     - ss, 3.0 V, 85 C, bcs
     - 182.6
     - 2.27
     - 10.70
     - 3.37
     - 0.94
     - 0.44
     - 1.76
     - 9.1
   * - ff_slow_passives
     - ff, 3.3 V, -20 C, wcs
     - 210.9
     - 1.52
     - 10.54
     - 2.10
     - 0.56
     - 0.30
     - 2.08
     - -18.0

Every run completed, every channel was armed at its first photon and gave exactly
one DOUT pulse. Every row holds at the crossings except recharge at
ss_fast_passives (3.37 ns against 3.0 ns), which misses as it does at slow_hot, so it
adds no new case to the pending row. The cathode's offset from VQ comes within 2.3 mV
of its 20 mV limit at ff_hot_low and ff_slow_passives, where the sign-off corners
read at most 14 mV. No block stopped working at a crossing, so no crossing became a
row of its own.

The recovery and arrivals benches were not run at the crossings.
