Design review
=============

The plan in the architecture notes was reviewed before design work by reviewers who
had only the requirements and the plan. A second reading added two cases (R2-1 and
R2-2), and the review of the first landing added FL-1. Each row names the failing case, its severity, the fix and the run that covers
it. Status is at this landing, from the schematic sign-off run at the four corners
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
     - cathode at 1.89 V when M2 closes (typical), 1.64 to 1.93 V at the
       corners. Over the 100 arrivals M3r peaks at 3.79 V drain-source (arrivals
       run, waveform judged device by device); the stress rows are open on other
       devices
   * - DR-2
     - QP reaches the NA, NR and SENSE keepers 0.4 to 0.6 ns after QN, while the
       cathode is already falling, so M3a, M3r and the clamp see 4.0 to 4.5 V.
     - serious
     - KEEP is switched in the upper domain straight from DET_HI, gated off in
       recharge and held by QP.
     - stress rows; channel prints ``keeper_lead_ns``
     - lead 0.45 ns (typical), 0.38 to 0.59 ns at the four corners
   * - DR-3
     - Quench from a high cathode: a strong M5 collapses NQ and M4 sees 4.0 to 4.8 V.
     - serious
     - M4 is twice M5, and M5 is staged: a 2 um half follows QN, the rest follows
       0.5 ns later.
     - stress bench with arrivals inside recharge
     - the 100-arrival run completes at the four corners. M4 peaks at 3.54 V
       drain-source, M3a and the clamp at 3.35 V, every stack gate at 3.48 V
       (fast_cold, waveform judged device by device). The stress rows stay open on
       the up-shifters and the hold-off
   * - DR-4
     - A photon during recharge leaves DET high with no new edge, and the channel
       hangs or free-runs.
     - serious
     - The timer decides at T3: DET low re-arms, DET high re-quenches with a fresh
       DOUT edge. M1 stays under 50 uA. The comparator reference drops to 600 mV
       while DET is high, so DET falls early in a normal recharge.
     - channel cases ``pulses_in_recharge``, ``rearmed_after_requench``; model_rate
     - no hang at the four corners; a photon 1.0 ns into recharge is still
       lost before M2 lifts the cathode (open)
   * - DR-5
     - The dead-time budget does not close at the slow and fast corners.
     - serious
     - One ramp pair from DET times quench end, recharge start and the re-arm
       decision, from the exact bias current, with trip levels set by identical
       inverters, so cmim and VDD spreads partly cancel.
     - dead_time at every corner; crossing runs
     - open: 10.74 ns typical, 9.27 ns fast_cold, 10.42 ns slow_cold, 12.08 ns
       slow_hot
   * - DR-6
     - A 50 uA comparator and nine gates give 2.6 to 3.2 ns to quench at slow_hot.
     - serious
     - 120 uA comparator with current-mirror output stage, one Schmitt trigger and a
       two-stage buffer. DET to QN through the hold-off's fast path.
     - quench_delay at every corner; power
     - 1.46 ns typical, 1.24 to 1.88 ns at the four corners; 3.24 mW at typical
   * - DR-7
     - VDD falls first while VQ stays up, so M4 sees over 4 V.
     - moderate
     - VQ at most 2 VDD + 0.3 V at all times, stated in the datasheet.
     - powerup and powerdown benches
     - not built yet (pending)
   * - DR-8
     - Open KSEL pins leave k undefined.
     - moderate
     - dacq_ksel rhigh pull-downs, KSEL registered through two flops.
     - top bench with KSEL open; logic_reset
     - top bench built, logic_reset pending
   * - DR-9
     - Keeper and recharge switch overlap at mid-swing.
     - moderate
     - Non-overlap measured at the device thresholds (KEEP at VDD + 1.0 V, RCH_B at
       VQ - 0.6 V).
     - channel prints ``nonoverlap_ns``
     - 0.29 ns typical, 0.25 to 0.41 ns at the four corners
   * - DR-10
     - VMID kick is about 1.1 pC per edge.
     - moderate
     - 10 pF of cap_cmim split between VQ and VSS.
     - stress rows
     - built; stress open
   * - DR-11
     - CI time understated.
     - moderate
     - One top run and one stress run timed, recorded in the README.
     - CI log
     - top run about 9 minutes for 4 bits, arrivals about 15 minutes, the
       sign-off 54 minutes on 8 cores (README)
   * - DR-12
     - Shifter middle nodes rest 3.8 V from a node pulled to 0 V.
     - moderate
     - Inner nodes kept at VDD while their switch is off, and each input edge
       kicked onto the latch through cap_cmim so the middle node follows it.
     - stress rows
     - open: 4.86 to 5.19 V across the PMOS cascodes of the up-shifters as
       their latches flip, at the four corners
   * - R2-1
     - Ramp time follows C VDD, and the corners pair +10 % cmim with 3.0 V, which
       hides the spread of slow silicon at 3.3 V or fast silicon at 3.0 V.
     - moderate
     - Not adopted at this landing: the CLK-referenced ramp changes the channel
       ports. The crossings are to be run as dead-time cases.
     - crossing runs (pending)
     - still open, listed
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
     - fixed: every run of the sign-off completes
