Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures come
from schematic runs at the typical corner unless stated.

Up-shifter latch never flipped
------------------------------

The first dacq_upshift had a full cross-coupled latch with NMOS finishers as strong as
its PMOS. A branch pulls its latch node down only through the PMOS cascode, which stops
near VMID + |Vtp| + 1 V (about 4.6 to 5.0 V). The latch tripped near 5.1 V, so the
operating point settled in the wrong state and the input could not move it.

Starving the finishers let the latch flip, but the rising side was then pulled up by a
PMOS with only 1.6 V of gate drive and took over 1 ns, and the middle node of the
branch that had just turned off followed it up.

The fix is a capacitive kick: each input edge is coupled onto its latch node through
37 fF of cap_cmim. The latch flips in about 0.1 ns in both directions, and the kick
also drags the branch's middle node down, so the NMOS cascode does not see VQ over an
inner node that has already fallen to VMID - Vtn. The same kick is used in
dacq_shift_dn. QP now follows QN by about 0.15 ns in both directions.

Schmitt trigger feedback of the wrong type
------------------------------------------

The comparator's Schmitt trigger had its feedback devices swapped (an NMOS where the
PMOS belongs and the other way round), so each one fought the output stage instead of
shifting its threshold. DET_HI swung only from 3.55 to 6.2 V. With the feedback PMOS
from the pull-up stack's middle node to VDD and the feedback NMOS from the pull-down
stack's middle node to VQ, DET_HI swings rail to rail.

Keeper latch with no defined start
----------------------------------

The latch that tells the pre-charge phase from a fresh detection (post_quench in
dacq_comparator) was set by QP and cleared only in recharge. Its operating point could
come up set, and the first detection after power-up then engaged the keepers only
through QP, 0.4 ns after QN. It is now also cleared whenever DET_HI is low, which
is true in every armed state.

Comparator power
----------------

The first comparator had a current-mirror load and a second stage biased from a copy
of the diode side. With the mirror load the pair carries half the tail on each side
whenever the output saturates, so the copy idled at 80 uA and the second stage at
180 uA. The channel drew 452 uA from VQ at rest and 4.5 mW at 20 Mcounts/s.

The pair now has diode loads, which leave about 90 % of the tail on the sense side at
rest, and two current copies (twice the load) drive out2. The copy that pulls out2
down idles at a few microamps and takes twice the tail on a detection. Both copies
have the same ratio, so out2 trips with the pair balanced. A first try with a 2:1
ratio moved the threshold to 118 mV. Idle VQ current is now 240 uA.

Slow comparator release
-----------------------

The cathode's last few hundred millivolts settle through the SPAD's own 1 kOhm and
0.5 pF, so the comparator saw its input cross the 200 mV reference with almost no
overdrive and released DET more than 2 ns after recharge. The hold-off decided before
DET fell and the channel re-quenched itself every 10 ns. The reference now drops by
another 400 mV while DET is high (40 uA more through the same rppd), so DET falls
early in a normal recharge.

Pre-charge did not lift the cathode
-----------------------------------

With the first hold-off, PRE was a 0.2 ns pulse that reached 1.8 V, so NQ never rose
and M2 closed on a 0.1 V cathode. The stress run then showed 5.2 V across M3r, the
case of the plan's review. PRE is now about 0.5 ns wide with a stronger driver and a
60 um pre-charge switch, and the cathode stands at 1.9 V when M2 closes.

Recharge too slow for a photon 1.0 ns into recharge
---------------------------------------------------

M2 closed 1.9 ns after QN fell: PRE waited for QN, RCH waited for PRE, and the
up-shifter took 0.8 ns. RCH now rises with PRE, since the up-shifter's own delay is
enough pre-charge time, the shifter's first inverter trips high on the latch node
that the kick pulls down, and M2 and M3r are 120 um each. M2 now closes about 1.0 ns
after QN falls at typical. A photon 1.0 ns into recharge still meets a cathode below
breakdown, so that case stays open.

Convergence
-----------

The operating point with both supplies on has a second valid solution, a channel held
off with its cathode low, and ngspice often failed to find either. The first benches
started from an armed state set by ``.ic`` on the cathode, DET_HI, DET and QN, and two
failures were traced to the bench:

- an ideal 20 uA source into the bias diode. Each run stopped with a time step too
  small at the ibias node. The source now has 10 MOhm of output resistance.
- the three unused outputs of dacq_bias in the one-channel benches, which floated with
  only a PMOS drain on them. They are now loaded with the other channels' bias diodes.

That start still lost the channel run at slow_cold, the stress run at three corners, 90
of the 120 threshold samples and every top sample. With reltol tightened to 1e-4 it got
worse: the operating point failed in the top run and the arrivals run at typical, and
in 13 of 30 threshold samples at typical.

Power-up start
--------------

Every bench now starts from a power-up (benches/supplies.sp). VDD ramps from 0 V in
4 ns and VQ follows 1 ns behind, so VQ stays under 2 VDD + 0.3 V throughout, and VDDD,
IBIAS and CLK start at 0 V too. The operating point is then solved with every supply at
0 V, where all nodes sit at ground, and every latch has to reach its armed state by
itself. The hold-off's start capacitors bring it up ARMED, and the channel runs one
quench and recharge on its own as the cathode comes up. In the channel run at typical
QN is high from 5 to 25 ns and RCH_B rises again at 34 ns, after which the cathode
rests 110 mV above VQ and decays to 23 mV above it by 300 ns, and VMID sits 52 to
62 mV above VQ/2 after the recharge kick.

The bias mirrors were the slow part. Their gates carry about 5 pF on 20 uA, and from
0 V they took about 400 ns to come up and 800 ns to settle: in a hand run of the
one-channel fixture at typical, with a photon every 100 ns, the dead time read
13.30 ns at 450 ns and settled at 10.83 ns only after 850 ns. The bias gates now start
at 1.41 V by ``.ic``, which the zero-supply operating point holds without any effort,
and the same run read 10.80 ns at 350 ns, 10.82 ns at 450 ns and 10.83 ns from 650 ns
on. ``uic`` with the same ``.ic`` does not work: the PSP devices start with no stored
charge, so the pinned gates fell to 0.13 V in the first time step.

The ``.ic`` serves only the benches. The silicon starts from 0 V, so a channel needs
about 1 us after IBIAS is applied before its dead time settles, and the datasheet
must give that start-up time.

The stimulus starts at 300 ns in the channel, threshold, power and arrivals benches,
and at 100 ns in the top bench, whose error count does not depend on the last percent
of bias. A threshold ramp at 100 ns read 2.9 mV higher than one at 300 ns (typical,
first mismatch sample), and both runs took about 15 s by hand.

Each bench checks that the channel is armed when its stimulus starts, each with the
nodes it saves: the channel bench asks for M2 open, QN low, DET low and the cathode
within 100 mV of VQ, the threshold bench for DET_HI low, QN low and M2 open, and the
power bench and each channel of the top bench for M2 open and QN low. The channel,
threshold and power benches print ``armed``, and the top bench counts a channel that is
not armed as an error. The arrivals bench has no such check yet. The threshold run ends at the DET_HI
edge (``stop when``), since the quench that follows fights the ramp source and cost more
time than the ramp.

With this start and ``method=gear reltol=1e-4 itl1=1000 klu rshunt=1e12`` every run of
the sign-off completes at the four corners: the channel bench, all 120 threshold
samples, the arrivals run and the top bench with its 20 mismatch samples. The first
landing's dead time at slow_hot (14.67 ns) and fast_cold (8.04 ns) came from runs at
reltol=1e-3 that started from the operating point with both supplies on. From the
power-up at 1e-4 they read 12.08 ns and 9.27 ns. The two causes have not been
separated.

Counts with a rounding residue
------------------------------

The benches counted DOUT edges as the mean of a 0/1 vector times its length. In the
first complete sign-off run that left 2e-16 to 9e-16 in the top bench's error count in
7 of its 24 runs, which fails a limit of 0 errors although every bit and count was
right. Every count is now rounded to the nearest whole number.

Rows still missed
-----------------

Each attempt below was run at typical with the channel bench unless stated.

- recharge (slow_hot 3.12 ns against 3.0 ns, unchanged by the power-up start).
  Attempts: M2 and M3r from 60 to 120 um, which took typical from 3.7 to 3.05 ns. RCH started with PRE instead of after it,
  2.59 ns. The up-shifter's first inverter moved to the node the kick pulls down, and
  its input buffer enlarged, 2.39 ns. Slow_hot keeps about 0.7 ns more.
- photon_in_recharge (one pulse instead of two). The same three attempts brought M2 from
  1.9 to 1.0 ns after QN falls, but the cathode must already be above VQ - 4 V when the
  photon arrives, which needs M2 closed by about 0.8 ns.
- dead_time (slow_hot 12.08 ns against 12 ns, from the power-up start; 14.67 ns from
  the first landing's operating point). The ramp capacitor of the second trip was
  trimmed for typical (10.75 ns), but the dead time spreads from 9.27 ns at fast_cold
  to 12.08 ns at slow_hot, because the hold-off intervals come from inverter trips and
  starved delays. The single ramp with ratio-set trips of the plan, or its
  CLK-referenced fallback, is the next attempt.
- stress_gate and stress_drain (typical 4.09 V and 5.19 V). These had no figure at
  typical before the power-up start, and no attempt has been made on them since. The
  gate figure comes from the recharge up-shifter's latch at the end of the supply
  ramps, before it has settled, and from core-domain nodes of the hold-off kicked past
  the rails. The drain figure comes from the up-shifters' PMOS cascodes as their
  latches flip, whose middle nodes are not held within VQ/2 + 0.7 V of both ends.
