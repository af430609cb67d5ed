Design review
=============

The plan in the architecture notes was reviewed before design work by reviewers who
had only the requirements and the plan. A second reading added two cases (R2-1 and
R2-2), the review of the first landing added FL-1 to FL-9, the review of the revised
plan RV-1 to RV-5 and the review of the drawn channel DC-1 to DC-12. ID-1 came from an extracted run of a photon after a long rest. Each row names the failing case, its severity, the fix and the run
that covers it. Status is at this landing, from the schematic sign-off run at the four corners
(``signoff run signoff/dacq.toml``) unless stated.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 18 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - Recharge from a 0 V cathode puts up to 5.8 V across M3r, and M3a sees 3.9 to
       4.6 V once NA is released.
     - serious
     - Two-step recharge: PRE lifts NQ to VDD and M4 lifts the cathode to
       VMID - Vtn before the keepers release and M2 closes.
     - stress rows; channel prints ``cath_at_m2_v``
     - cathode at 2.02 V when M2 closes (typical), 1.73 to 2.06 V at the
       corners. In the recovery bench's recharge cases M3r peaks at 3.59 V
       drain-source
   * - DR-2
     - QP reaches the NA, NR and SENSE keepers 0.4 to 0.6 ns after QN, while the
       cathode is already falling, so M3a, M3r and the clamp see 4.0 to 4.5 V.
     - serious
     - KEEP is switched in the upper domain straight from DET_HI, gated off in
       recharge and held by QP.
     - stress rows; channel prints ``keeper_lead_ns``
     - lead 0.70 ns (typical), 0.57 to 0.95 ns at the four corners
   * - DR-3
     - Quench from a high cathode: a strong M5 collapses NQ and M4 sees 4.0 to 4.8 V.
     - serious
     - M4 is twice M5, and M5 is staged: a 2 um half follows QN, the rest follows
       0.5 ns later.
     - stress bench with arrivals inside recharge
     - the 100-arrival run completes at the four corners. M4 peaks at 3.54 V
       drain-source, M3a and the clamp at 3.35 V, every stack gate at 3.48 V
       (fast_cold, waveform judged device by device, first hold-off). stress_gate
       stays open on the down-shifter's branch cascode (3.61 V in one event inside
       the dead time, CI run of 0f1bc30)
   * - DR-4
     - A photon during recharge leaves DET high with no new edge, and the channel
       hangs or free-runs.
     - serious
     - M2 opens once DET falls. The last trip samples DET through a
       mutual-exclusion latch: DET high there re-quenches with a fresh DOUT edge.
       M1 stays under 50 uA. The comparator reference drops to 600 mV while DET is
       high, so DET falls early in a normal recharge.
     - recovery bench cases by the cathode's state; model_rate
     - no hang at the four corners: every recovery case gives two pulses and
       re-arms; model_rate within 1.2 % at the four corners
   * - DR-5
     - The dead-time budget does not close at the slow and fast corners.
     - serious
     - One ramp from DET, charged by a mirror of the exact bias current, with
       trips at rppd-ratio fractions of VDD read by PMOS-input comparators (FL-2).
     - dead_time at every corner; crossing runs
     - met on the schematic: 10.1 ns typical, 9.08 ns fast_cold to 11.04 ns
       slow_hot, and at the four crossings (doc/crossings.rst)
   * - DR-6
     - A 50 uA comparator and nine gates give 2.6 to 3.2 ns to quench at slow_hot.
     - serious
     - 100 uA comparator with current-mirror output stage, one Schmitt trigger and a
       two-stage buffer. DET to QN through the hold-off's fast path.
     - quench_delay at every corner; power
     - 1.77 ns typical, 1.49 to 2.30 ns at the four corners; 3.36 mW at typical
   * - DR-7
     - VDD falls first while VQ stays up, so M4 sees over 4 V.
     - moderate
     - VQ at most 2 VDD + 0.3 V at all times, stated in the datasheet.
     - powerup and powerdown benches (``make powerup``)
     - built. On the previous circuit the power-down in both orders at 1 and 10 us
       armed and counted, and the power-up with VDD first stopped (pending)
   * - DR-8
     - Open KSEL pins leave k undefined.
     - moderate
     - dacq_ksel rhigh pull-downs, KSEL registered through two flops.
     - top bench with KSEL open; logic_reset
     - top bench with KSEL open, 0 errors; logic_reset prints 0 unknown outputs
       with KSEL undriven
   * - DR-9
     - Keeper and recharge switch overlap at mid-swing.
     - moderate
     - Non-overlap measured at the device thresholds (KEEP at VDD + 1.0 V, RCH_B at
       VQ - 0.6 V).
     - channel prints ``nonoverlap_ns``
     - 0.39 ns typical, 0.34 to 0.52 ns at the four corners (schematic, CI run of
       0f1bc30); the extracted channel reads 0.55 to 0.61 ns (met)
   * - DR-10
     - VMID kick is about 1.1 pC per edge.
     - moderate
     - 10 pF of cap_cmim split between VQ and VSS.
     - stress rows
     - built; stress_drain met, stress_gate open on other devices
   * - DR-11
     - CI time understated.
     - moderate
     - One top run and one stress run timed, recorded in the README.
     - CI log
     - the previous sign-off took 54 minutes on 8 cores; with the larger channel
       it takes over an hour (README, pending ci-time)
   * - DR-12
     - Shifter middle nodes rest 3.8 V from a node pulled to 0 V.
     - moderate
     - Inner nodes kept at VDD while their switch is off, and each input edge
       kicked onto the latch through cap_cmim so the middle node follows it.
     - stress rows
     - drain-source at most 3.89 V at the four corners since the shifters order
       their edges (FL-3)
   * - R2-1
     - Ramp time follows C VDD, and the corners pair +10 % cmim with 3.0 V, which
       hides the spread of slow silicon at 3.3 V or fast silicon at 3.0 V.
     - moderate
     - The CLK-referenced ramp is kept as the fallback. The crossings are dead-time
       cases of ``make crossings`` (benches/recorded.toml).
     - crossing runs
     - run (doc/crossings.rst): every row holds at the four crossings except recharge
       at ss_fast_passives (3.37 ns), which misses as at slow_hot
   * - R2-2
     - Upper-domain current returns into VDD, which an ordinary regulator cannot
       sink, and ideal bench supplies hide it.
     - moderate
     - power_mw counts VDD power as zero when its mean current is negative, and the
       power bench prints the returned current (``vdd_return_ua``) for the datasheet.
     - power bench
     - fixed
   * - FL-1
     - ngspice stopped in a third of the corner runs and in every top mismatch run,
       and at reltol=1e-4 the operating point also failed in the top and arrivals
       runs at typical.
     - serious
     - Every bench powers up from 0 V with the bias gates started by ``.ic``, so the
       only operating point solved is the one with every supply at 0 V. Each bench
       checks that the channel is armed when its stimulus starts. reltol=1e-4.
     - every run of every bench at every corner and sample
     - 2 of 120 threshold samples stopped in the power-up quench of the
       single-ramp hold-off (CI run of 3ff99f1). Cause: the trip comparators' tail
       bias was decoupled to VDD and starved them at power-up. Decoupled to VSS;
       all 120 samples completed in the clean-clone CI run of a901c6d (162 to
       242 mV), with 1 pF of pad capacitance on IBIAS in the benches
   * - FL-2
     - Dead time 8.04 ns at fast_cold to 14.67 ns at slow_hot, from inverter trip
       points, starved delay chains and a PMOS ramp source with little headroom.
     - serious
     - One bias-current ramp on cap_cmim with trips at rppd-ratio fractions of VDD,
       read by PMOS-input comparators, re-arm within 0.5 ns of the last trip.
     - dead_time at every corner; the channel bench prints each interval; crossings
     - met on the schematic at the four corners: 10.27 ns typical, 9.21 ns fast_cold
       to 11.20 ns slow_hot with the 20 uA ramp into 58 fF (CI run of 0f1bc30). The
       extracted channel reads 13.0 to 16.1 ns (open, the trip comparators' wiring)
   * - FL-3
     - The PMOS cascode of the recharge up-shifter sees 4.83 V drain-source at
       slow_hot as its latch flips.
     - serious
     - Middle node of each shifter branch kept within VQ/2 + 0.7 V of both ends
       through the flip.
     - stress_drain at every corner
     - the shifters order every edge (release, kick, then close). Drain-source
       3.84 V typical and 3.56 to 3.88 V over the four corners, arrivals in the CI
       run of 0f1bc30, against 4.86 to 5.19 V before
   * - FL-4
     - Upper-domain nodes held by nothing (the comparator's s_p, post_quench_p2) sit
       wherever rshunt or leakage leaves them, 5.5 V under VQ in one operating point.
     - serious
     - Every stacked node has a defined level inside its own domain in every state.
     - stress judged from the end of the supply ramps; rest bench; powerup bench
     - rest bench: no node outside its domain in any state at the four corners; the
       first landing's comparator is caught with 16 nodes outside
       (tests/test_rest.py). Stress at the end of the ramps: see stress_gate
   * - FL-5
     - After re-arm the cathode rests 90 to 155 mV above VQ, kicked by the RCH_B edge
       through M2 and M3r, and M1 alone takes microseconds to remove it.
     - moderate
     - Compensate the kick or give the cathode a path back to VQ.
     - channel bench prints the cathode offset 5 ns after re-arm (20 mV)
     - an inverted RCH_B edge drives 49 fF onto NR. Offset 5 ns after re-arm
       +1.6 mV typical, -12.1 to +8.6 mV at the corners (row cathode_offset)
   * - FL-6
     - A photon 1.0 ns into recharge tests nothing, because the two-step recharge
       keeps the cathode below breakdown for about 1 ns.
     - moderate
     - Recovery cases placed by the cathode's state.
     - channel bench cases
     - photon_in_recharge replaced by the recovery bench: early and late recharge,
       nine steps at the last trip and 0.5 ns after re-arm give two pulses and
       re-arm at the four corners, no runt
   * - FL-7
     - 3.24 mW at typical, 7 % inside the limit, and VDD sinks up to 10 mA for
       about 0.3 ns.
     - moderate
     - Aim at 2.8 mW; the datasheet states the VDD decoupling.
     - power bench
     - 3.49 mW at typical (CI run of 0f1bc30), after the wider drivers and the
       150 um recharge switch; 3.36 mW before them. The 2.8 mW goal is not reached.
       VDD sinks up to 13.4 mA in spikes (power bench prints ``vdd_sink_peak_ma``)
   * - FL-8
     - CI took 10 minutes with nothing drawn at reltol=1e-3, before the power-up
       starts, extraction, the model and the faults.
     - moderate
     - Time each bench and shorten stimulus before cutting a case (RV-5).
     - CI log times in the README
     - open: the sign-off takes over 100 minutes on 8 cores (README, pending)
   * - FL-9
     - benches/stress.py is 517 lines, most of it a SPICE reader and flattener.
     - minor
     - ngspice's ``listing expand`` could replace the reader (a suggestion).
     - tests of the stress measurement
     - not taken up: the power-up and rest commands reuse the stress reader, whose
       tests cover it
   * - RV-1
     - The budget put DET to QN and the shifters in series with the ramp, and a
       7.0 ns ramp gives about 7.4 ns dead time at fast_cold.
     - serious
     - Ramp centred near 8.5 ns to the last trip; only detection to DET and last
       trip to re-arm in series.
     - dead_time at the four corners; crossings; the channel bench's intervals
     - ramp 8.34 ns typical to the last trip; dead time inside 8 to 12 ns at the
       four corners and the crossings on the schematic. Slow_hot (11.04 ns) leaves
       0.96 ns for extraction, which the drawn channel exceeds (open)
   * - RV-2
     - A decision at the last trip cannot tell a photon from a slow recovery, so an
       early trip re-quenches for ever at slow_hot and a late one leaves M2 on at
       fast_cold.
     - serious
     - M2 opens when DET falls plus about 0.3 ns; re-arm at a last trip after the
       slowest recovery; the trip samples DET through a mutual-exclusion latch.
     - no-light case at every corner; photons placed so that DET rises at the last
       trip in 50 ps steps
     - met at the four corners (recovery bench, CI run of a901c6d). At slow_hot M2
       opens about 1 ns after re-arm
   * - RV-3
     - A re-quench from RECHARGE has no fresh DET_HI edge, so M5 pulls the cathode
       down while M2 still holds NR near VQ and the keepers are off.
     - serious
     - Break before make: RCH off, keepers on once M2 is off at its threshold, QN at
       least 100 ps later.
     - recharge cases print the three margins and the peak drain-source voltage of
       M3r, M3a and the clamp
     - recovery bench margins at the four corners (CI run of a901c6d): M2 off to
       keepers on at least 0.99 ns, keepers to QN at least 0.78 ns; M3r peaks at
       3.58 V drain-source in the recharge cases
   * - RV-4
     - A power-up start with uic hides a floating node, which coupling carries to
       about 6 V and gmin holds there.
     - serious
     - Rest bench: .op in each sequencer state with the latches pinned and rshunt
       near 1e9, every node judged inside its own domain.
     - rest bench in CI; a case with the first cut's comparator must fail it
     - rest bench in CI (rows rest_domains, rest_gate, rest_drain), met at the four
       corners
   * - RV-5
     - The 25-minute CI budget cannot hold with every run completed at
       reltol=1e-4 and the layout extracted.
     - serious
     - Stress and the model comparison share one 100-arrival run a corner; the top
       bench keeps four bits in CI and twelve as a make target.
     - CI log times in the README
     - arrivals bench shared with the model's comparison (model_rate within 1.2 %);
       top keeps four bits in CI and twelve in ``make top12`` (0 errors at typical on the
       schematic of 170f8c4, design notes). The 30-minute budget is open
   * - DC-1
     - The trip comparators, not the ramp, set half the dead time (trip1 2.5 ns after
       the ramp passes level1 on the schematic, 4.0 ns extracted), and the quench hold
       is trip1's wake-up delay, since level1 is VDD/32.
     - serious
     - Every interval a fraction of one ramp, the quench hold ending at a level at
       least 0.3 of the last trip's, each trip's delay folded into the centring.
     - channel bench prints ``trip1_delay_ns`` and ``trip3_delay_ns`` at every corner
     - open. A timer with taps at 1/8 and 3/8 of VDD gave trip delays of 0.82 to
       1.06 ns on the schematic, but 18.9 to 22.0 ns of extracted dead time and a
       stopped threshold sample, so it was not kept (design notes, Hold-off trip
       comparators). The first timer reads 2.23 to 3.01 ns (trip1) on the schematic
       and 3.17 to 4.63 ns extracted
   * - DC-2
     - The drawing is 128,985 um2 with 3,070 fF of wiring, 20 to 60 fF on most timing
       nets.
     - serious
     - Each block its own cell, placed around the loop; at most 45,000 um2 and
       1,200 fF.
     - rows area, wiring and wiring_sum in signoff/channel.toml
     - open. Block cells from row tables, around the loop: 98,024 um2 and 2,996 fF
       (``signoff run signoff/channel.toml --only lvs,pex,spec``). The pex figure
       cannot be judged by a row (a 'tool:' item), so benches/wiring.py stands in
   * - DC-3
     - signoff/dacq.toml simulates the schematics, so the rows asked of the extracted
       channel are judged without wiring.
     - serious
     - dacq_channel and dacq_bias listed with their layout key in signoff/dacq.toml.
     - every bench of signoff/dacq.toml on the extracted channel
     - open, the next step once the extracted rows are closer; signoff/channel.toml
       runs the channel bench extracted at the four corners
   * - DC-4
     - The sign-off took 31 minutes and 208 CPU minutes with schematics, and extracted
       runs cost a third more.
     - serious
     - A run-time table per bench, armed-state starts, fewer devices and edges, the
       arrival list split at its two longest gaps.
     - the timed clean-clone run, each bench's CPU minutes in the README
     - met with the schematics: 29.4 minutes on 8 cores and 208 CPU minutes in the
       clean-clone run of babf45c, with each bench's runs and CPU minutes in the README.
       The extracted channel in signoff/dacq.toml (DC-3) is still to come
   * - DC-5
     - Quench delay extracted reads 2.53 to 3.90 ns, detection to DET 2.17 to 3.26 ns.
     - serious
     - Detection to DET at most 1.2 ns at slow_hot on the schematic.
     - channel bench, ``detect_to_det_ns`` and ``quench_delay_ns``, schematic and
       extracted
     - met. Comparator tail returned into VDD, one high-trip output inverter, DET
       from the down-shifter's latch through one inverter: detection to DET 0.93 to
       1.12 ns and quench delay 1.18 to 1.56 ns on the schematic, 1.60 to 2.24 ns
       extracted (``signoff sim signoff/channel.toml channel`` at the four corners)
   * - DC-6
     - Recharge extracted reads 3.10 to 8.12 ns. QN falling to M2 on takes 2.45 ns,
       because the keepers wait for QP; M2's compensation leaves the cathode 27 to
       41 mV low.
     - serious
     - Keepers released from trip1 alongside QN; compensation set on the extracted
       netlist.
     - channel bench, ``qn_to_m2_ns``, ``m2_to_home_ns``, ``cath_offset_mv``
     - partly met. RCH and the keeper release start from the quench latch (QB): QN
       falling to M2 on 0.57 to 0.89 ns on the schematic and 1.08 to 1.41 ns
       extracted, recharge 1.60 to 2.45 ns on the schematic. Extracted, the cathode
       rests 16 to 44 mV low and the recharge counts that dip (2.03 to 7.76 ns); no
       size of xm2c3 holds both the schematic offset row and the extracted recharge
   * - DC-7
     - The kit's KLayout LVS deck was never run on the channel.
     - moderate
     - ``make lvs-klayout`` runs it once and records the result.
     - doc/layout.rst
     - run. It fails, because the kit's deck extracts every ntap1 and ptap1 as a
       device and the schematics have none (doc/layout.rst)
   * - DC-8
     - Power judged extracted misses: the wiring adds about 0.16 uW a femtofarad.
     - serious
     - Power table from measured parts; the schematic gives up 0.4 to 0.5 mW,
       the comparator's idle current first.
     - power bench at typical, schematic and extracted
     - schematic met at 3.06 mW (from 3.49 mW). Extracted 3.70 mW, missed; the power
       table is in the datasheet
   * - DC-9
     - The path budgets lay below the schematic figures at slow_hot.
     - serious
     - Budgets as the schematic figure plus a quarter for wiring, with a circuit
       change on each path that is over.
     - channel bench at slow_hot, schematic and extracted
     - slow_hot, schematic: detection to DET 1.12 ns (1.2), quench delay 1.56 ns
       (1.9), QN falling to M2 on 0.89 ns (0.8, missed), recharge 2.45 ns (2.3,
       missed, within the 3.0 ns row)
   * - DC-10
     - Switching the ramp sources off at DET kicks pbias by about 0.15 V.
     - serious
     - No terminal of a ramp source moves at DET; the current is steered.
     - channel bench ``pbias_kick_mv``
     - met: 2.6 to 3.8 mV on the schematic, 5.9 to 7.9 mV extracted
   * - DC-11
     - A 0.3 ns trip delay needs about 0.3 mA and 12 fF on the ramp.
     - serious
     - Bound the spread (at most 0.3 ns between slow_hot and fast_cold), idle the
       inner nodes off the rails, wake trip3 at trip1.
     - trip delays at slow_hot and fast_cold, extracted
     - open. The first timer spreads 0.78 ns (trip1) on the schematic and 1.46 ns
       extracted; the timer tried under DC-1 met 0.24 ns on the schematic only
   * - DC-12
     - The extracted channel costs a third more a run, the arrival split repeats its
       start, and circuit faults keep the unpatched layout.
     - serious
     - Budget from a measured table; split at the two longest gaps; armed-state
       starts; every circuit fault rebuilds the layout.
     - timed run; faults with the layout key
     - open, with DC-3
   * - ID-1
     - After a second at rest, quench delay 2.81 ns extracted at slow_hot.
     - serious
     - Bleeder holds kick_b where xlimit_b conducts.
     - idle bench, row quench_delay_idle
     - met: 1.60 to 2.23 ns extracted
