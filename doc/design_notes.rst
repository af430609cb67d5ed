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
off with its cathode low, and ngspice often failed to find either. Every bench now
starts from an armed state set by ``.ic`` on the cathode, DET_HI, DET and QN. The
remaining failures were traced to the bench, not the cells:

- an ideal 20 uA source into the bias diode. Each run stopped with a time step too
  small at the ibias node. The source now has 10 MOhm of output resistance.
- the three unused outputs of dacq_bias in the one-channel benches, which floated with
  only a PMOS drain on them. The same error stopped the power run after the fourth
  event. They are now loaded with the other channels' bias diodes.

The options are ``method=gear reltol=1e-3 itl1=1000 klu rshunt=1e12``. A tighter
reltol of 1e-4 also converged but doubled the run time.

Runs that stop in ngspice
-------------------------

At this landing ngspice still stops in several sign-off runs: the channel bench at
slow_cold (a time step too small at the quench release, 5.8 ns after the detection),
the 100-arrival stress run at typical, slow_cold and fast_cold, 90 of the 120
threshold mismatch runs, and every mismatch run of the top bench (no operating point).
The error names the ibias node, but decoupling that node with 0.6 pF of cap_cmim did
not move the failure by a picosecond, so the node is a symptom. Trapezoidal integration
cleared the slow_cold channel run but stopped the typical stress run earlier, at 129 ns,
so it was not adopted. These rows stay open with the figures that did run.

Rows still missed
-----------------

Each attempt below was run at typical with the channel bench unless stated.

- recharge (slow_hot 3.12 ns against 3.0 ns). Attempts: M2 and M3r from 60 to 120 um,
  which took typical from 3.7 to 3.05 ns. RCH started with PRE instead of after it,
  2.59 ns. The up-shifter's first inverter moved to the node the kick pulls down, and
  its input buffer enlarged, 2.39 ns. Slow_hot keeps about 0.7 ns more.
- photon_in_recharge (one pulse instead of two). The same three attempts brought M2 from
  1.9 to 1.0 ns after QN falls, but the cathode must already be above VQ - 4 V when the
  photon arrives, which needs M2 closed by about 0.8 ns.
- dead_time (slow_hot 14.67 ns against 12 ns). The ramp capacitor of the second trip was
  trimmed for typical (10.75 ns), but the dead time is about 35 % longer at slow_hot while
  fast_cold sits at 8.04 ns, so the spread is wider than the 8 to 12 ns window and no
  single capacitor can fit both. The CLK-referenced ramp current of the plan's fallback
  is the next attempt.
