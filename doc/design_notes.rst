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

Recharge at slow_hot
--------------------

The recharge row runs from QN falling to the cathode within 50 mV of VQ, and it
read 3.39 ns at slow_hot against 3.0 ns. We split it in hand runs of the deck that
``signoff sim ... channel`` writes, with the sequencer and shifter nodes saved.
Times are from QN falling through VDD/2, at slow_hot, before the changes and with
attempt 11 below (the kept circuit reaches 50 mV at 2.94 ns):

================================  ==========  ==========
Event                             Before      Attempt 11
================================  ==========  ==========
KEEP below VDD + 1.0 V            1.19 ns     1.05 ns
qn_settled rises                  0.35 ns     0.25 ns
RCH rises                         0.65 ns     0.53 ns
rch_lo kicked down                1.03 ns     0.91 ns
RCH_B below VQ - 0.6 V (M2 on)    1.69 ns     1.58 ns
Cathode within 300 mV of VQ       2.44 ns     2.07 ns
Cathode within 50 mV of VQ        3.39 ns     2.86 ns
================================  ==========  ==========

About half of the time is sequencing and half is the cathode. The keepers let go
only when QP falls (0.72 ns after QN), through the QN up-shifter and the
comparator's AOI and NOR, and M2 must follow them by 0.1 ns, so the QP edge bounds
how early RCH may start. QP was pulled down by a 1 um NMOS whose source sits at
VDD over a grounded bulk, so 3 V of back bias left it little drive against about
10 um of comparator gates. RCH waited for qn_settled, which trailed qn_low by
0.25 ns so that M2 could not close before the keepers let go, although at slow_hot
they already led M2 by 0.51 ns. Behind the pin, the SPAD junction settles through
its 1 kOhm with a time constant of about 0.53 ns, and the pin stays more than
50 mV below VQ until the switch current times the switch resistance falls under
50 mV. The last 250 mV took 0.95 ns, and that part shrinks only with the logarithm
of the switch resistance.

Attempts, with the figure at slow_hot unless stated:

1. M2 and M3r from 60 to 120 um, on the first hold-off (typical from 3.7 to
   3.05 ns).
2. RCH started with PRE (2.59 ns typical) and the up-shifter's first inverter
   moved to the node the kick pulls down (2.39 ns typical, 3.12 ns slow_hot).
   With the single-ramp timer and the ordered up-shifter slow_hot read 3.35 ns.
3. The old 8 um PMOS in the up-shifter's first inverter. 3.22 ns, but 3.91 V
   across the shifter's PMOS cascode at typical. Not kept.
4. M2 and M3r at 180 um. 3.06 ns, but the cathode rested 39 mV above VQ at
   fast_cold because M2's turn-off charge outgrew its compensation, and the
   quench delay grew to 2.36 ns. Not kept.
5. The QP pull-down (xqp2) from 1 to 4 um, and in the RCH chain xrb4 from 3 to
   8 um and xrb8 from 30 to 60 um. QP fell 0.17 ns and KEEP 0.2 ns earlier, and
   the row read 3.35 ns (hand run). The wider xrb4 slowed rb1 by as much as it sped rb2, so
   xrb4 went back to 3 um.
6. qn_settled driven harder, xset1 from 0.7 to 2 um and xset4 from 1.6 to 4 um,
   with xset5 kept. RCH rose 0.12 ns earlier and the row read 3.27 ns, with the
   keepers 0.58 ns ahead of M2 at slow_hot and 0.38 ns at fast_cold (hand runs).
7. M2 at 150 um, M3r at 200 um and the compensation cap_cmim from 5.7 to 6.4 um
   square. 2.99 ns, cathode offset -11.9 mV (slow_hot) and 5.7 mV (fast_cold)
   (hand runs). M3r's gate stays at VMID, so it can grow without adding
   turn-off charge, and only its drain loads the cathode.
8. M2 at 180 um, M3r at 240 um and a 7 um compensation capacitor. 2.86 ns, but
   the offset was -19.1 mV at slow_hot (hand run).
9. The same with a 6.6 um capacitor. Offsets of -5.1 mV (slow_hot), 6.1 mV
   (typical), 14.6 mV (fast_cold) and -8.2 mV (slow_cold).
10. A 6.7 um capacitor (67 fF), which centres the offsets.
11. xqp2 back to 2 um. In the short stress run at typical (``signoff sim
    build/short.toml stress2``, two arrivals) the QN up-shifter's PMOS cascode
    xshift_up.xqn.xpa read 3.84 V drain-source with xqp2 at 4 um, against 3.70 V
    before. The larger gate on qn_lo took part of the kick on the rising QN edge,
    and the late branch closed over a latch node still near 4 V. At 2 um it reads
    3.74 V, below the run's worst device (M1, 3.84 V, as before). The recharge
    does not depend on xqp2. Kept.

12. M3r at 240 um cost power. The power bench at typical (``signoff sim
    signoff/dacq.toml power --corner typical``) read 3.53 mW against 3.37 mW for
    the previous circuit and the 3.5 mW limit. Most of it is the charge of the
    larger switch's junctions, which swing with the cathode and nr on every
    event. With M3r back at 180 um the bench read 3.49 mW, the recharge 2.94 ns
    and the offset -16.5 mV at slow_hot, so the compensation capacitor went to
    6.5 um square (63 fF).
13. The same circuit together with the wider drivers of the drawing and the
    down-shifter's limited kicks read 3.53 mW at typical, over the limit.
14. M2 and M3r at 160 um with a 6.2 um capacitor. 3.03 ns at slow_hot and 3.498 mW.
15. M2 and M3r at 150 um with a 6.1 um capacitor. 3.08 ns at slow_hot and 3.487 mW,
    kept, so the recharge row stays open at slow_hot. In the clean-clone CI run of
    commit 0f1bc30 the channel bench reads 2.35 ns typical and 1.93 to 3.08 ns, with
    cathode offsets of -9.5 to +15.8 mV.

Attempt 12's circuit (M2 and M3r at 180 um, not kept) gave these channel rows
(``signoff sim signoff/dacq.toml channel --corner CORNER``):

==================  =========  =========  =========  =========
Row                 typical    slow_hot   slow_cold  fast_cold
==================  =========  =========  =========  =========
recharge            2.23 ns    2.94 ns    2.51 ns    1.83 ns
quench_delay        1.78 ns    2.31 ns    1.95 ns    1.50 ns
dead_time           10.15 ns   11.05 ns   10.26 ns   9.09 ns
keeper_lead         0.69 ns    0.94 ns    0.78 ns    0.56 ns
keeper_nonoverlap   0.40 ns    0.52 ns    0.43 ns    0.34 ns
cathode_offset      2.8 mV     -9.1 mV    -12.2 mV   12.0 mV
precharge_level     2.02 V     1.75 V     1.73 V     2.07 V
==================  =========  =========  =========  =========

With that circuit the recharge at slow_hot and the power at typical both sat within 2 %
of their limits, so a larger switch must come with a cut in power elsewhere. The
offset spread over the corners is wider than with the 120 um switch (-10.6 to
3.2 mV), because the turn-off charge and its compensation follow the corners
differently. xset4 at 4 um also holds qn_settled more firmly against the kick
from DET falling in the RCH stack.

The short stress run on attempt 12's circuit reads 3.98 V gate and drain at slow_hot,
on the down-shifter's core latch at the end of the power-up as before, and at
typical 3.60 V gate (xrl7) and 3.84 V drain (M1), within 2 mV of the previous
circuit. The recovery bench meets every row at slow_hot on that circuit, each
re-quench margin at least 0.94 ns. With M3r at 240 um it also met every row at
typical, each margin at least 0.69 ns.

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

Power over the limit after the timer and shifter changes
--------------------------------------------------------

The single-ramp timer added about 0.16 mW at typical (its ramp, ladder and
references run all the time, and its comparators and mutual-exclusion logic switch
on every event), and the ordered shifters with their kick capacitors about 0.2 mW,
mostly charge drawn from VQ. One channel at 20 Mcounts/s then took 3.61 mW at
typical, over the 3.5 mW limit that the first landing met with 3.24 mW. Smaller
down-shifter kicks (73 fF instead of 150 fF) changed nothing measurable (3.606 mW).
The comparator tail was cut from 120 to 100 uA, which takes the output stage's two
current copies down with it, and the channel now draws 3.39 mW. Detection to quench
onset grew from 2.30 to 2.35 ns at slow_hot. These are power and channel runs at
typical and at the four corners made with ``signoff sim`` before the commit.

Power-up with VDD first
-----------------------

``make powerup`` ramps the supplies over 1 and 10 us in the two orders that keep VQ
under 2 VDD + 0.3 V: VDD first with VQ held at 0 V until VDD is up, and both together
with VQ on the limit line. On the previous circuit the power-down runs all completed,
armed the channel and counted one photon, with no more stress than the arrivals run.
The power-up with VDD first stopped at 927 ns with a time step too small at node
ibias, as the first landing's runs did. VDD was at 3.06 V and VQ still at 0 V, the
old hold-off's last ramp was tripping and two up-shifter latch nodes stood 0.5 V
below ground, pulled there by their edge kicks with nothing in the upper domain
powered. The same deck with both supplies together completed and armed. The run has
not been repeated on the present circuit.

Top bench split
---------------

The top bench's circuit and checks moved into benches/top_circuit.sp and
benches/top_check.sp, which the four-bit deck (CI) and the twelve-bit deck
(``make top12``) share. Both place their photons from ``t_light``, the first bit
boundary. The four-bit deck gives the same result as before (0 errors at typical).
It also prints the current that four armed channels and the bias block draw from
VDD (``vdd_idle_ua``, positive into the supply).

Channel bench split
-------------------

With the recovery cases placed from the first event, the channel bench took about
9 minutes a corner, and the two planted faults, which rerun their row at every
corner, would have added eight such runs to CI. The first event and its figures
moved into benches/channel_event.sp. The channel bench runs that alone (about 3
minutes under load), and the recovery bench runs it again before its twelve cases,
so the faults aim at the short bench.

Threshold samples that stop in the power-up
-------------------------------------------

In a clean-clone CI run of the single-ramp hold-off (commit 3ff99f1), 2 of the 30
threshold samples at fast_cold (samples 18 and 20) stopped at 18.1 and 17.7 ns with a time step too small
at node ibias, so the threshold row, met at the previous landing, fails again. The
other 118 samples read 162 to 242 mV.

Both stops fall in the power-up quench. The supplies are up at 5 ns, DET is high,
and the ramp climbs from 8 ns, but the first trip comparator decides only when the
ramp is near 1.9 V, about 9 ns after it passed its 0.1 V tap: its diode side still
conducts with its input far above the tap (d1 at 0.6 V), so d2 rises slowly. The run
stops just as out2 falls through VDD - |Vtp| and the snap device closes the
comparator's positive feedback. A floating node of the armed gate (ar2, between two
NMOS that are both off) stands at -0.22 V at the same time. Hand runs of sample 18
completed with 1 MOhm added from ar2 to ground, and also with 1 MOhm added from a
node that is driven anyway, so the stop depends on the time-step history and this
test tells nothing about the cause. Keepers from ar2 and ar3 to VDD, gated by the
NMOS below each, did not help either: with them sample 11 stopped instead, in the same
power-up decision, so they were not kept.

The IBIAS node of the benches was an ideal current source with 10 MOhm and nothing
else. The pin has its pad and ESD capacitance, so the benches now put 1 pF on it.
With that all 30 fast_cold threshold samples completed (162 to 196 mV), where 2 had
stopped without it. A run that stops once in 60 at one corner shows a stiff spot,
and one clean batch does not prove it gone, so the slow power-up decision of the
trip comparators is still to be mended, and the hold-off's other inner stack nodes
need the same keepers as the comparator's.

The slow decision had a plain cause. The trip comparators' tail mirror gate,
pbias_trip, was decoupled to VDD, so it rose with VDD at power-up and the 5 uA leg
had to pull about 0.5 pF down from there. The tails stayed starved for tens of
nanoseconds, and the power-up quench was decided by a comparator with almost no
current. We moved that capacitor to VSS. The node now starts low, the diode pulls it
up within the supply ramp, and the tails carry their current from the start (at
fast_cold sample 18 pbias_trip is at 2.55 V at 4 ns, where it was at 2.9 V and
falling at 20 ns). The first trip then decides in about 1 ns and the channel
re-arms from the power-up quench at 18 ns. The ramp's own mirror keeps its capacitor
to VDD, because the dead time follows its current. With this change all 120
threshold samples ran to the end (``signoff sim ... threshold`` at the four corners,
30 samples each, 162 to 242 mV) with the 1 pF on IBIAS, and the fast_cold sample 18
deck of the failing run, without the 1 pF, ran to the end as well (169 mV).

Rows still missed
-----------------

Each attempt below was run with the channel or arrivals bench.

- stress_gate, the hold-off's xset3. In the arrivals run at typical, qn_settled
  rose to 3.68 V when DET fell at the end of a quench. DET sat at the bottom of the
  RCH NAND, so its fall let every inner node of the stack follow rch_n up, and the
  channel charge of the input devices kicked qn_settled, which only a 0.8 um PMOS
  holds. With DET moved to the top of the stack the inner nodes stayed low, but the
  arrivals runs at typical and fast_cold then read 3.87 V on xrc1 and 3.91 V
  drain-source on xrc9: the falling DET gate kicked the node below it under ground
  whenever a lower input was off. DET is back at the bottom, and qn_settled now has
  10 fF of cap_cmim to VSS, with its slow PMOS doubled to 1.6 um so that its delay
  stays, which should roughly halve the kick. The channel bench's timing did not
  move (recharge 2.55 ns typical, 3.35 ns slow_hot, non-overlap 0.27 ns at
  fast_cold). No arrivals run has been made on this version before the sign-off run.
- stress_gate (typical 3.79 V, slow_hot 3.89 V). The drain figure is met at the
  four corners since the shifters order their edges. The gate figure at typical
  and fast_cold comes from the hold-off's latch devices (xset3) and at slow_hot from
  the down-shifter's core latch at the end of the power-up, where the edge kick
  lands on a latch node left near 1.5 V. A 7 um kick with the late branch two stages
  later still gave 3.70 V there. A defined power-up state of that latch is the next
  attempt.
- stress_gate at slow_hot, the down-shifter's core latch at the end of the power-up.
  The supplies reach their levels at 5 ns, while the upper chain (u3, u4) is still
  settling, and its 150 fF kick capacitors carry the latch nodes with it: db stands
  0.8 V above VDD at 5 ns and da near 1.4 V, so the last kick lifts da to 3.9 V. A
  short arrivals run (two arrivals, slow_hot) read 3.98 V on xld at 5.29 ns. With
  the latch devices three times as strong (1.5 um NMOS, 2 um PMOS) it read 3.93 V on
  xlb at 5.00 ns, because the ramp's own kick still lifts db above VDD, so this was
  not kept. The same short run showed M3a at 4.00 V drain-source at 5.86 ns, in the
  power-up quench. Attempts 6 to 10 are under Gate voltage at the end of the
  power-up and in the release.

Hold-off timer
--------------

This entry describes the first single-ramp timer. Its ladder, ramp and trip
comparators were replaced later (Hold-off trip comparators), and its RCH, PRE and
quench latch changed with the recharge path (Recharge path from the quench latch).

The hold-off is one ramp. A mirror of the channel's IB charges a single
cap_cmim (``xcap``) from the moment the quench latch is set, and two PMOS-input
comparators read it against taps of an rppd ladder at 1/32 and 1/2 of VDD. The
first trip ends the quench, starts the pre-charge (PRE) and, 0.2 ns after QN has
fallen, the recharge (RCH). The second trip is the last one and re-arms the
channel. The ramp time goes as cmim·VDD/IBIAS, so the slow corners (3.0 V, cmim
+10 %) and the typical corner give nearly the same ramp.

M2 no longer waits for the last trip. RCH falls once DET has fallen, through a
release latch that holds it low for the rest of the cycle, so a photon that
raises DET again cannot close M2 a second time. The last trip and DET meet in a
mutual-exclusion element (two cross-coupled NAND gates with a threshold
filter on each grant). The last trip always arms the channel. A quench request
waits for ready, a cleared ramp and ``m2_safe``, so DET still high at the last
trip gives a short ready pulse and a fresh QN and DOUT edge, never a runt.

Sizes
~~~~~

=====================  =========================================  ==================================
Part                   Size                                       Reason
=====================  =========================================  ==================================
Ramp capacitor         cap_cmim 4.4 x 4.4 um (29 fF)              About 8.9 ns from DET to the last
                                                                  trip at typical
Ramp current           Two PMOS units of 5 uA (w=4u l=2u)         10 uA, mirrored from IB
Ladder                 Seven rppd units w=0.5u l=192u, one half   4 uA at 3.3 V, taps at 1/32 and 1/2
                       and two quarters
Tap decoupling         cap_cmim split to VDD and VSS in the tap   A comparator kick moves a tap by
                       ratio (0.25 pF each for the 1/2 tap)       millivolts
Comparator tail        Four units of 5 uA, switched at VDD, and   Idle between events
                       a trickle of about 1 uA
=====================  =========================================  ==================================

Idle current
~~~~~~~~~~~~

The ramp sources run all the time and the clear switch sinks their 10 uA while
the channel is armed. Switching the sources off instead lets their drains swing
to VDD, and starting the ramp then kicks the shared bias node, which recovers
over tens of nanoseconds. The ladder adds 4 uA and the two references 10 uA. The
comparators draw only while the ramp runs.

Design failures
~~~~~~~~~~~~~~~

Comparator tail starved by its enable switch
  The first comparators put the enable PMOS between the tail source and the
  input pair. With its source near 1.4 V and its well on VDD, body effect left it
  barely on, the pair stayed off until the ramp had passed the tap by 0.4 V, and
  the last trip came 2.4 ns late. The enable switch now sits at VDD, above the
  tail sources, where it keeps its full drive.

Switched ladder kicked by the comparator wells
  A ladder switched off while armed rested at VSS or VDD and took several
  nanoseconds to settle through 100 kOhm. Waking the comparators then coupled
  their tail swing through the gate-to-well capacitance onto the taps, which
  moved by up to 150 mV, or 0.7 ns of ramp. The ladder now runs all the time at
  8 uA, and each tap is held by cap_cmim split to VDD and VSS in its own ratio,
  so a kick moves it by millivolts and a VDD step still sets it at once.

Ramp kicked by the shared bias node
  With one bias node for the ramp sources and the comparator tails, waking the
  tails pulled pbias down by 65 mV, which raised the ramp current by about 8 %
  and recovered only over some 20 ns. The comparators now take their own bias
  node (pbias_trip) from a separate 5 uA leg.

Comparator delay in series with the dead time
  A PMOS pair with a mirror load leaves d2 at ground until the currents cross,
  and the hv devices at 10 uA switch over about 0.3 V of input, so each trip
  comes 1.5 to 2.5 ns after the ramp passes its tap. The delay is roughly
  constant and lies inside the ramp figure, but it lengthens the quench, since
  the first trip carries it too. Wider pairs, a diode-load current comparison
  and a 40 uA tail were all slower. The first tap was lowered to 1/32 of VDD to
  win back part of the quench time.

Re-arm delayed by the M2 replica
  When the replica delay (``m2_safe``) gated the arm request, the re-arm waited
  for M2 to open and came 1.4 ns after the last trip at slow_hot. The replica now
  gates only the quench request, so it holds back a re-quench and a photon just
  after re-arm but never the re-arm itself.

Last trip ahead of the recovery at slow_hot
  At slow_hot DET falls 4.6 ns after the first trip, because the quench is long
  (the first trip carries the comparator delay), the recharge takes 3.1 ns and
  DET lags the cathode by about 1.5 ns. With the ramp centred at 8.5 ns the last
  trip came before DET fell, and the channel re-quenched itself with no light.
  The ramp capacitor was raised until the last trip follows DET by 0.5 ns at
  slow_hot, which puts the schematic dead time at 11.6 ns there.

Recharge photons placed by the pad
  A photon placed when the pad rises through VQ - 2 V found the SPAD junction,
  1 kOhm behind it, still below breakdown, and gave no avalanche. The recharge
  cases are placed by the junction, where the excess bias is read.

Timer current over the budget
  The first working cut drew 47 uA from VDD at rest and 122 uA at
  20 Mcounts/s in the block testbench, against 3.5 uA and 50 uA for the first
  cut's timer, and took the channel to 3.66 mW at typical. Split by supply, the
  ramp, ladder and references drew 46 uA, the comparators 27 uA and the logic
  49 uA. The ramp current was halved to 10 uA with half the capacitor, the ramp
  reference leg cut from 10 uA to 5 uA and the ladder from 8 uA to 4 uA. The
  ramp time moved by less than 0.1 ns, because the capacitor still dominates the
  ramp node. The comparators and the logic were left as they are.

Level shifters, stacked nodes and the cathode at rest
-----------------------------------------------------

Kicks ahead of the branches
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first up-shifter coupled each core edge straight onto its upper latch and
closed the pull-down switch on the same edge. On the falling edge of IN the kick
lifted OUT_B by about 2 V while the released branch still held its middle node
at 0 V, so the PMOS cascode saw 5.2 V drain-source (xshift_up.xqn.xpa at
typical). The down-shifter had the mirror fault, 5.0 V on xshift_dn.xpb.

We now order every edge in three steps, with three inverter stages between
them:

- The branch that lets go does so first. Its switch is a NAND (up-shifter) or
  NOR (down-shifter) of the input and a late copy, so it opens on the input or
  its first inverse.
- Both latch nodes are kicked through cap_cmim from the middle of the chain
  (s3 and s4, u3 and u4). The latch flips on the kick.
- The other branch closes on the late copy (s6 or s7, u6 or u7), when its latch
  node is already near VDD and the middle node can follow its inner node down.

A branch now only holds a latch that the kicks have flipped, and a cascode never
carries current with more than about 3.7 V across it.

The ordering costs delay. At typical QN to QP grew from 340 to 440 ps, RCH to
RCH_B falling from 580 to 770 ps and DET_HI to DET from 420 to 530 ps. The
channel's timing rows hold at typical (quench_delay 1.71 ns, recharge 2.60 ns,
keeper_lead 0.65 ns, nonoverlap 0.34 ns). At slow_hot quench_delay is 2.30 ns
against 2.11 ns with the old shifters, and recharge is 3.35 ns against 3.06 ns,
over its 3.0 ns limit either way.

The kicks also cost power. One channel at 20 Mcounts/s takes 3.66 mW at
typical, against 3.46 mW with the old shifters and the same hold-off, over the
3.5 mW limit. Most of the difference is the charge of the four up-shifter kick
capacitors and the two 150 fF down-shifter kicks, drawn from VQ on every event.

Two things go with this ordering. The kicks must be large enough to carry a
latch node past the other side's trip point. With 37 fF on the core latch a
falling DET_HI left both nodes near 1.5 V, and the late branch then pulled the
middle node to VQ over a latch node at 2.4 V (4.1 V on xnb). The branches must
still be able to flip a latch on their own, at power-up or after a missed kick.
The up-shifter's PMOS cascode has little overdrive near VMID + Vtp, so it is
8 um wide against 1 um latch devices. With 2 um latch NMOS the operating point
found the latch the wrong way round and the branch could not pull it back,
leaving 5.1 V on xpb at rest.

Upper latch low node at power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The starved latch NMOS (0.4/1.5 um) could not keep the low latch node at VDD
while VDD and VQ ramped, so rch_hi sat at 2.5 V when VQ reached 6.6 V and the
latch PMOS saw 4.1 V gate-source at 5 ns. Since the kicks flip the latch, the
NMOS no longer has to be starved. At 1/0.45 um the node follows VDD and the
gate voltage at 5 ns is 3.33 V.

Down-shifter latch at the end of the power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

DET_HI rises during the power-up while VQ is still ramping, so the kick is
short and the core latch is left between states. The late branch then pulls
its middle node to VQ while the latch node is near 2 V. With 73 fF kicks this
gave 4.06 V on xshift_dn.xna at typical and 3.96 V at fast_cold. The kicks are
now 150 fF (10 x 10 um), which brings fast_cold under 3.7 V in a power-up run.

At slow_hot the same large kick, landing on a latch node that starts near 1.5 V,
lifted it to 3.9 V, 0.9 V over VDD, at 5.3 ns, and the output inverter and the
latch NMOS saw 3.89 V gate-source. A 7 um kick, with the late branch two stages
later still, gave 3.70 V. Each kick now reaches its latch node through an NMOS with
its gate at VDD, and a PMOS diode holds each plate under VDD + |Vtp| (see Gate
voltage at the end of the power-up and in the release).

Inner nodes of stacks
~~~~~~~~~~~~~~~~~~~~~

Every series stack in the comparator left its inner node to leakage whenever
the device above it was off. The rest bench, with 1 GOhm from every node to
ground, shows the first cut with s_p at 0.09 V, 6.5 V under VQ, and the inner
nodes of the post_quench latch, the AOI and the KEEP gate near 0.1 to 0.25 V.
We hold each one with a 0.3 um NMOS to VDD:

- An inner node of a PMOS stack goes to VDD whenever a device between it and
  VQ is off. That device's gate drives the keeper, so the node then only meets
  a gate output that is low anyway.
- aoi_m, in an NMOS stack, goes to VDD while xao2 above it is off.
- s_p goes to VDD while out2 is high. xs5 already holds it from above. s_n
  needs nothing, because xs6 holds it against leakage to the substrate. A PMOS
  keeper to VQ there let the out2 edge kick s_n 0.6 V over VQ.

Reordering the KEEP stack to put the keeper on the rail side was tried first.
It moved xk1's drain onto KEEP, whose falling edge then pulled in_recharge to
2.8 V through xk1's gate-drain capacitance, so the order was kept.

The shifters' NAND and NOR inner nodes (sa, sb) get the same kind of keeper.

Cathode after re-arm
~~~~~~~~~~~~~~~~~~~~

M2 turning off couples about 110 fC into the cathode, and only M1 drains it,
over about 100 ns. The cathode sat 107 mV above VQ 5 ns after re-arm. An
inverter on RCH_B inside dacq_stack now drives 49 fF of cap_cmim onto nr, so
the cathode receives the opposite charge on the same edge. Over the 100-arrival
runs the offset 5 ns after re-arm is 3 to 4 mV at typical and -7 mV at
slow_hot, and the inverter adds no static current. Its
NMOS is 4 um wide, because the keeper dragging nr from VQ to VDD at detection
otherwise pulled rch_n 0.5 V under VDD (3.8 V on its PMOS gate-drain).
With M2 at 180 um the capacitor is 6.5 um square (63 fF), and the channel bench
reads -12.2 to 12.0 mV over the four corners.

Pre-charge edge on NQ
~~~~~~~~~~~~~~~~~~~~~

PRE ending turned the 60 um M7 off with a fast edge, and its gate-drain
capacitance lifted NQ to 3.66 V with QN at 0 V, over the gate limit of M5 and
M6. The pre_b driver now rises slowly (3 um PMOS), so M7 stays on long enough
to take the charge to VDD.

Rest bench
~~~~~~~~~~

A transient start hid floating nodes, and a plain .op with .ic treats the
values only as a first guess. When gmin stepping fails, source stepping starts
from zero and loses the latch states. The bench therefore runs a short
transient without uic. Its operating point is solved with the latches held at
the .ic values, and the 20 ns after it let them go. Both points are judged, and
the expected levels are checked at the end.

Three fixture faults showed up on the way:

- Without the hold-off, IB had no diode, so every comparator mirror ran wide
  open. A diode of the hold-off's unit now stands in for it.
- With QN held low, the comparator and its keeper latch each other in a false
  detection: KEEP pulls SENSE down and holds DET_HI high. The cathode, SENSE,
  DET_HI and KEEP are therefore pinned as well.
- With only the latches pinned, the operating point put the cathode at 2.5 V
  with DET_HI and KEEP high, which is another consistent state of this fixture.

The hold-off is left out of the fixture, because at rest none of its nodes can
leave 0 V to VDD. Sources on QN, PRE and RCH set the sequencer state.

Runs that stopped
~~~~~~~~~~~~~~~~~

One short arrivals run (4 arrivals, typical) stopped at 23.95 ns with
'timestep too small' at the previous hold-off's first ramp trip during the
power-up. The stop came and went with the stop time and the saved vectors, and
neither new shifter alone caused it. The hold-off was rewritten in the same
hours, and no later run with the new hold-off has stopped.

Drawing the blocks
------------------

MOS PCells leave their gates uncontacted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's nmosHV and pmosHV draw the fingers with poly ending 0.18 um past the active,
and no gate contact. layout/dacq_channel.py draws a poly bar 0.10 um above the active
that joins every finger, with a row of contacts 0.31 um from the active (Cnt.e asks
for 0.14 um) and its Metal1 0.24 um clear of the source and drain strips. The gate
leaves on Metal2 from a tab 0.9 um left of the active, so no device needs poly
between fingers.

Source and drain strips are as narrow as a contact
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The PCells' Metal1 strips are 0.16 um wide, and a Via1 is 0.19 um. Each Via1 on a
drain strip gets its own Metal1 pad, 0.29 um square, and the sources are extended
0.5 um below the active and joined by a Metal1 bus. Drains are joined by a Metal2 bar
across the device, which crosses the source strips without touching them.

Single-cut pads are below the minimum metal area
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A pad that just encloses one Via1 to Via4 is 0.084 um2, and Metal2 to Metal5 need
0.144 um2 (Mn.d). Every single-cut pad is drawn 0.4 um square. A TopVia1 needs
0.42 um of TopMetal1 around it, but its pad must still be 1.64 um wide (TM1.a).

Wells and thick oxide are drawn for the whole row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each pmosHV brings its own NWell at exactly 0.62 um around its active (NW.c1), and
every HV device its own ThickGateOx. Two ThickGateOx shapes closer than 0.86 um fail
TGO.e, so we draw one ThickGateOx rectangle over each row of MOS and its tie. Inside
that oxide a well tie needs 0.62 um of NWell around it (NW.e1), not the 0.24 um that
ntap1 draws, so each PMOS row also gets one NWell rectangle over its devices and its
ntap1. ntap1 draws nBuLay too. We give it l = 1u, as signoff's notes advise for
NBL.a, and have not tried the default 0.78u.

In dacq_stack the wells at VDD and at VQ lie more than 10 um apart, with two channels
of tracks between them, against the 1.8 um of NW.b1 for wells on different nets. The
NMOS row sits on the substrate at VSS, more than 10 um below the VDD well.

Ties joined only through the substrate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first dacq_midrail had one ptap1 below the divider and one above it, each wired
to its own dummy and string ends. Both groups carry VSS, but signoff's LVS refused the
layout because one of them reached VSS only through the substrate. A Metal1 strap now
joins the two ties at the left end.

Dummy resistors
~~~~~~~~~~~~~~~

The rhigh dummies on either side of the divider have both ends and their bulk on VSS.
Magic extracts them, and LVS drops them as shorted devices, so the schematic keeps no
dummies.

Loading SG13_dev outside KLayout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Importing sg13g2_pycell_lib from $PYTHON_EXE fails with no module named cni unless
both libs.tech/klayout/python and its pycell4klayout-api/source/python folder are on
sys.path, as the kit's autorun macro arranges inside KLayout. The script adds both, so
it runs the same under $PYTHON_EXE and under ``klayout -zz -r`` (with ``-rd
block=NAME -rd gds=FILE``).

Checking a block alone
~~~~~~~~~~~~~~~~~~~~~~

A configuration of kind analog needs a [[spec]] row that a bench measures. A row on
CELL.area_um2 alone makes the spec check report that no binding row is measured by a
bench. While drawing blocks we ran ``signoff run CONFIG --only drc,lvs,pex -j 2``.
The ``-j 2`` matters because signoff runs its three KLayout DRC decks side by side,
each on one thread.

Matched sets
~~~~~~~~~~~~

The comparator's input pair and its three NMOS mirrors are drawn as matched sets.
Every unit is its own single-finger PCell, placed in an order given as a string of
letters, with a dummy of the unit's size at each end. The pair (xmin1 and xmin2, in
4u/0.6u units) runs ABBAABBA. The mirrors share one row of 6u/10u units in the order
TTHTRHTT, with the single xmref0 unit next to the middle, so the two xmhys0 units and
the five xmtail0 units have their centroids within half a unit of it. (The first
drawing had six tail units, TTHTRTHTT, before the tail was cut to 100 uA.)

LVS merges the parallel units back into w = 16u with ng = 4, and into m = 2 and m = 5.
The script stops if a letter count differs from ng times m in the schematic, or if the
units of one set differ in size.

Dummies are shorted in place
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A MOS with gate, drain and source on one net is a dummy. Its gate bar and drain are
strapped to its own source bus on Metal2 beside the device, and only the source goes
down to a track. The dummies sit on the row's tie net (VSS for the NMOS sets). Magic
extracts them and netgen drops them as shorted devices, so the schematic has none.

Rows are read from the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

dacq_comparator and dacq_shift_dn are not listed by hand. The script reads
cells/NAME.sp, puts the matched sets first in their rows, and adds every other MOS to
the row of the same kind and bulk, in schematic order. Resistors and capacitors go at
the right end of the row that names their model. In dacq_comparator the cap_cmim sits
after the mirror units and the rppd after the PMOS, which keeps the three rows within
20 um of each other in length. A device that fits no row stops the script, which is
what a PMOS with a new bulk net would do. A changed schematic is redrawn by running
the script again, and must then pass DRC and LVS again.

Short drain strips fail the Metal1 area
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On a 0.3 um wide device (xs5, xs6) the drain strip is 0.3 um tall, and a 0.29 um pad
around its Via1 gives 0.084 um2 of Metal1, under the 0.09 um2 of M1.d. A drain pad with
a single Via1 is drawn 0.4 um tall. It still clears the gate bar by 0.19 um on the
narrowest device.

Tracks share lanes
~~~~~~~~~~~~~~~~~~

Each channel packs its Metal3 tracks into lanes, left edge first, with 0.6 um between
track ends in one lane. A net met in more than one channel climbs on a Metal4 riser
placed where its tracks overlap, rather than on a spine at the right side, which had
kept every shared track running the full width of the block. Terminal positions along
x are taken from a first drawing of the rows on a scratch cell, because the lanes must
be known before the rows can be stacked.

Risers are kept off the resistors and capacitors, since the capacitor via stacks carry
Metal4 pads. On one and the same schematic the change took dacq_comparator from
22,476 um2 to 10,618 um2, and dacq_stack from 4,262 um2 to 2,913 um2.

Rows at another potential
~~~~~~~~~~~~~~~~~~~~~~~~~

With packed channels the VDD and VQ wells of dacq_stack came to 7 um apart. A well now
keeps HV_GAP (10 um) from the next row when that row is at another potential, which is
a well on another net or NMOS on the substrate. VQ reaches 6.6 V over the substrate and
3.3 V over a VDD well. In dacq_stack the two wells are now exactly 10 um apart.

Passives beside the wells
~~~~~~~~~~~~~~~~~~~~~~~~~

The rppd and the cap_cmim of a row are placed on the substrate, 4 um past the end of
the row's well and thick oxide. The capacitor's top plate leaves on TopMetal1 to a
TopVia1 1.8 um left of the plate, and its bottom plate on a Metal5 tab to the right,
so neither via lands on the MIM.

Drawn blocks
~~~~~~~~~~~~

=================  ===============  ===========
Block              Size (um)        Area (um2)
=================  ===============  ===========
dacq_midrail       127.85 x 75.63   9,669
dacq_stack         43.13 x 67.54    2,913
dacq_comparator    180.53 x 74.56   13,460
dacq_shift_dn      106.25 x 64.98   6,904
=================  ===============  ===========

The channel extracted
---------------------

The first drawing of the whole channel placed its blocks in one column, 219 by 621 um,
and passed DRC and LVS. Extracted, its dead time was 18.4 to 22.2 ns at the four
corners (``signoff run signoff/channel.toml``), against 10.7 ns for the schematic at
typical. The ramp capacitor was 29 fF and the ramp net picked up 32 fF of wiring, so
the ramp ran at half its slope. The other timing nets had far more wiring than the
estimates they replaced (QN 102 fF against 15 fF, DET 87 fF against 5 fF, DET_HI 44 fF
against 5 fF, RCH_B 61 fF against 20 fF), and the extracted quench delay, recharge and
keeper non-overlap missed as well (3.3 ns, 7.7 ns and -0.27 ns at typical).

Two changes follow from it. The ramp now runs on 20 uA into a 58 fF capacitor (two
8 um sources, each twice the reference, and a 6.2 um square cap_cmim), so about
100 fF sits on the ramp and a femtofarad of wiring moves the dead time by 0.08 ns
instead of 0.16 ns. The capacitor is sized so that the schematic's dead time is
9.08 ns (fast_cold) to 11.04 ns (slow_hot), which leaves 0.95 ns for the ramp's wiring
at slow_hot (``signoff sim ... channel`` at the four corners). The clear switch is
2 um wide to hold the ramp at the larger current. The extra 10 uA from VDD costs
about 33 uW (power 3.36 mW at typical, ``signoff sim ... power``).

The channel was then redrawn in two bands of columns around one corridor of tracks
(313 by 359 um). Extracted, the dead time is 13.1 to 16.2 ns, the quench delay 2.4 to
3.8 ns and the recharge 3.1 to 9.4 ns at the four corners, and the keeper non-overlap
is 0.05 ns at typical (doc/layout.rst has the per-net wiring). The ramp still carries
29.6 fF of wiring, about 12 fF of it inside the drawn devices, QN 62 fF and RCH_B 52 fF.
The circuit is sized for the schematic, so the extracted rows are open. The next step
is to size the ramp capacitor and the DET, DET_HI, QN and RCH_B drivers against the
extracted netlist, and only then to simulate the extracted channel in
signoff/dacq.toml.

Wiring of the drawn channel cut by placement
--------------------------------------------

Against the two-band drawing, three placement changes were kept, each checked with
``signoff run signoff/channel.toml --only lvs,pex -j 2`` and the extracted netlist:

- Lanes that hold a timing net keep 1.2 um from their neighbours instead of 0.6 um.
  At 1.6 um this gave 2 to 4 fF on the ramp, QN, DET and DET_HI (QN 64 to 60 fF), 1.2 um
  gave about the same in less height, and 2.4 um gave less, because the columns grew.
- The hold-off's sequencer rows took the QN driver and its level detector by their names
  (xq, xl), so QN met five rows. They now sit in the driver rows, and QN fell to 54 fF.
- The columns are drawn twice, and a net that leaves a column pulls its devices towards
  its pins in the other columns. QN fell to 43 fF, PRE from 25 to 19 fF, DET_HI from 33
  to 30 fF and xstack.nr from 46 to 41 fF, but DET rose from 41 to 46 fF. Pulling every
  such net to the column's inner edge instead cost QP 12 fF and was dropped.

Tried and not kept: the second comparator's input pair in the ramp source row, the empty
detector's PMOS moved into the row of that pair, a BAAB order for both trip pairs (the ramp
stayed at 28 to 30 fF in each case), and the hysteresis switch xmhys1 in the comparator's
logic row (DET -1 fF, RCH_B +3 fF). The pin's pull at half the weight of a net's devices
stopped the script (the corridor could not order VDD, VQ and DET_HI), and at twice the
weight QN, DET and RCH_B grew by 1.1 to 2.3 fF. Counting the inner nodes of the quench path
as timing nets (out2, d1, d2, schmitt, da, db, det_b, quench_n, go, trip1, trip3) cut
quench_n from 44 to 32 fF and gave a quench delay of 2.60 ns at typical, but QN and DET
grew by 2 to 5 fF and the keeper non-overlap fell to -0.19 ns (``signoff sim
signoff/channel.toml channel --corner typical``), so it was dropped.

The DET_HI, DET and QN output stages and the trip comparators' output inverters were
widened, most of them to twice their width (xb2, xb3, xb4, xo2, xo3, xo4, xqnp, xon,
xop, and xqnn by half). On the first
drawing they took the extracted quench delay from 2.88 to 2.71 ns at typical and
detect_to_det from 2.35 to 2.23 ns, so the delay lies mostly in the comparator's and the
down-shifter's inner nodes (out2 26 fF, d1 and d2 20 fF, the latch nodes da and db 34 and
28 fF), not in the last stages. In the schematic at the four corners (``signoff sim
signoff/dacq.toml channel``) the dead time is 9.08 to 10.99 ns and the quench delay 1.46
to 2.22 ns (9.08 to 11.05 ns and 1.50 to 2.30 ns before), every other row holds, and the
recharge at slow_hot stays at the pending 3.39 ns.

With all of it, the extracted channel at typical gives a dead time of 14.28 ns (14.59
before), a quench delay of 2.70 ns, a recharge of 3.80 ns (7.49), a keeper non-overlap
of 0.44 ns (0.21) and a cathode offset of -23.9 mV (-35.5), and the dead time is 12.78
to 15.78 ns over the four corners (doc/layout.rst has every figure). The ramp keeps
27.7 fF of wiring, because its devices sit in four rows of three wells. Bringing it under
5 fF takes a compact drawing of the ramp alone, or a larger ramp capacitor with a
proportionally larger source current, so that the same wiring moves the dead time less.

The extracted recharge and cathode offset come from M2's turn-off at the re-arm. The
cathode has settled while M2 is on. As RCH_B opens M2 the cathode rises by 85 to 90 mV
(126 mV in the schematic), and when rch_n, about 0.1 ns behind RCH_B in both, couples
xm2c3 into the floating node, it drops to VQ - 42 mV (VQ - 55 mV on the first drawing)
instead of returning to VQ as in the schematic. It rests at VQ - 24 mV, about 30 fC short,
and the recharge figure counts the dip where it crosses VQ - 50 mV. xm2c3 is balanced
against the schematic, so it has to be set again in dacq_stack against the extracted
netlist. In hand runs of the present extracted netlist at typical, with only xm2c3
changed, a 5.2 um square left the cathode at VQ - 5.8 mV and a 4.9 um square at
VQ + 4.3 mV, 5 ns after M2 opens (5.7 um gives VQ - 24 mV).

M2 closing at the end of the power-up
-------------------------------------

A short arrivals run at slow_hot (two arrivals, the circuit of commit 4b76f06) read
4.18 V drain-source on M3a at 5.85 ns, over the 4.0 V limit. At the end of the VQ
ramp the recharge up-shifter's latch node rch_lo lagged VQ by about 1.2 V, because
only the 1 um latch PMOS lifts it against its 96 fF kick capacitor. Its first
inverter, rb1, read the lagging node as low, so RCH_B fell to VDD for about 0.4 ns
while QN was high. M2 pulled the cathode up to 3.8 V against M5, the keepers let go
(RCH_B gates them off), and when M2 opened again NA was left near 4.5 V with the
cathode pulled down behind M3a.

Two cures were tried with the same short run at the four corners. Latch PMOS of 2 um
in both up-shifters removed the glitch, but the shifters' PMOS cascode then saw
3.95 V drain-source at fast_cold as the stronger latch fought each flip. A 3 um NMOS
in rb1 instead of 1 um moves the inverter's threshold toward VDD, so a latch node
that lags the ramp still reads as high, and leaves the latch alone. With it the short
runs read 3.98 V (slow_hot, the down-shifter's latch at 5.29 ns), 3.84 V (typical),
3.59 V (slow_cold) and 3.86 V (fast_cold) drain-source. This one was kept.

Gate voltage at the end of the power-up and in the release
-----------------------------------------------------------

Two edges set the gate figure of the clean-clone run. At slow_hot the down-shifter's
core latch was kicked while its nodes were off their rails. DET_HI falls for about
0.3 ns at 4.4 ns, during the VQ ramp, and the falling kick of that short pulse, only
2.2 V high, left da at 1.4 V. The next rising kick, a full 3.0 V, then lifted da to
3.98 V against VSS (xld gate-source, xlb drain-source). A kick plate that rides the
VQ ramp also draws about 250 uA, more than the latch can sink, so db stood 0.8 V over
VDD at 5 ns. At typical and fast_cold the released latch of the hold-off read 3.61 V
on xrl7 at the end of every quench. DET falls, det_low rises within 50 ps, and its
gate charge went through xrl5 straight onto released_n, which is then held by
nothing and stood 0.27 V over VDD before xrl1 pulled it down. The same edge comes in
every event, so the short run shows the 3397 ns figure of the fast_cold run (3.605 V
on xrl7 at 361.3 ns).

Attempts 6 to 9 were checked with the short arrivals run at the corner named
(``signoff sim build/short.toml stress2 --corner CORNER --out build/st_...``), and
attempt 10 with the channel bench.

6. An NMOS with its gate at VDD (2 um) between each kick capacitor and its latch
   node. A falling kick passes whole, a rising one lifts the node to VDD - Vtn at
   most. Slow_hot read 3.46 V gate, but the drain figure moved to the NMOS cascodes,
   3.98 V on xna at slow_hot and 4.17 V on xnb at 12.7 ns at fast_cold. The plate
   of da's kick rode the ramp to 5.56 V while da sat at VDD, so the first falling
   kick took the plate only to 2.3 V, the latch stayed between states and the late
   branch pulled mb to VQ over db at 2.3 V.
7. The same, with a 1 um inverter from the other latch node driving each plate to
   its rail. The restore devices then saw the plate's overshoot, 4.17 V gate-drain at
   5.26 ns at slow_hot, and the fast_cold run stopped at 8.77 ns (time step too
   small, node ibias). Not kept.
8. A PMOS diode (4 um, gate and drain at VDD) on each plate instead, which takes the
   ramp current and holds the plate under VDD + |Vtp|. In the hold-off, xrl5 moved to
   the VDD side of the series pair and cut to 1 um, so the det_low edge reaches only
   the inner node. Gate 3.36 V (slow_hot), 3.59 V (typical), 3.28 V (slow_cold) and
   3.59 V (fast_cold), with xrl7 at 3.44 V. The drain figure at fast_cold was 3.98 V
   on xna at 5.06 ns: DET_HI rises at 4.2 ns, a falling kick of 2.2 V from a plate at
   4.1 V left db at 1.8 V, and the 1 um latch PMOS lifted da from 2.1 V too slowly
   for the late branch.
9. Latch PMOS xla and xlc at 3 um instead of 1 um, so the latch finishes a limited
   rising kick at once. Gate 3.59 V (typical and fast_cold, xar3), 3.36 V (slow_hot)
   and 3.28 V (slow_cold), drain 3.84, 3.86, 3.52 and 3.59 V. Kept.
10. Limiters at 4 um instead of 2 um gave a quench delay of 1.84 ns at typical
    against 1.85 ns. Not kept.
11. The full arrivals run at typical on attempt 9 read 3.61 V on xar3 (5071 ns), with
    xrl7 at 3.44 V and the down-shifter at 3.57 V. When RCH rises, safe2 rises within
    30 ps and its gate charge lifts m2_safe, held only by the slow 0.5 um PMOS, about
    0.3 V over VDD. m2_safe now has 3.4 fF of cap_cmim to VSS (xms7), which brought
    xar3 from 3.59 V to 3.49 V in the short run at typical. Kept. The table gives the
    short runs of this circuit.

=========  ======  =========  ==================================================
Corner     Gate    Drain      Worst gate device
=========  ======  =========  ==================================================
typical    3.57 V  3.84 V     xshift_dn.xsb3 at 5.06 ns (upper chain, VQ ramp)
slow_hot   3.38 V  3.52 V     xshift_up.xqn.xlc at 5.00 ns
slow_cold  3.26 V  3.59 V     xshift_dn.xsb3 at 5.28 ns
fast_cold  3.56 V  3.86 V     xshift_dn.xsa3 at 361.4 ns
=========  ======  =========  ==================================================

The down-shifter's core latch, its output and the new devices stay under 3.40 V,
xrl7 under 3.44 V and xar3 under 3.50 V. The gate figure now comes from the upper
chain's switches, which these changes did not touch. On attempt 9, the arrivals run
cut to its first 52 arrivals at fast_cold, which takes in the event at 3397 ns,
read 3.59 V gate (xar3 at 2440 ns) and 3.87 V drain (the recharge up-shifter's xpa
at 3395 ns), with xrl7 at 3.44 V. No full run has been made on attempt 11.

The limited rising kick costs about 70 ps from DET_HI to DET in both directions. In
the channel bench the quench delay reads 1.85 ns at typical against 1.77 ns, and
2.41 ns at slow_hot against 2.30 ns, within the 2.5 ns limit. Power at typical is
3.38 mW against 3.37 mW, and the recovery bench at typical meets every row.

Gate voltage in an event inside the dead time
---------------------------------------------

The full arrivals runs of the sign-off on commit 2e0c05d, which has every change above,
read 3.613 V (typical) and 3.614 V (fast_cold) gate-source on the down-shifter's branch
cascode xpb, at 5492.7 and 5491.2 ns. The last two of the 100 arrivals come at 5481.7
and 5489.9 ns, so the second photon lands 8.2 ns into the dead time of the first, which
none of the other 98 gaps does. slow_hot read 3.37 V (the QN up-shifter's xlc at the
end of the power-up) and slow_cold 3.30 V, and drain-source stayed at 3.56 to 3.88 V.
That run was stopped before its end so that the row could be listed, and the case is
open. The channel bench's recovery cases place a photon in recharge but not at this
point of the hold-off. The next step is a recovery case at 8 ns after the first photon
with xpb's gate-source printed, then the branch's inner node pb.

Down-shifter output inverter with the limited kick
--------------------------------------------------

The wider drivers for the drawing and the limited kicks of the down-shifter were
made on separate copies. Together, the short arrivals run read 4.28 V drain-source on
the down-shifter's xna at 5.6 ns (typical), 4.24 V at fast_cold and 4.01 V at
slow_cold. The 2 um xo2 loads the latch node da, which a rising kick now lifts only to
VDD - Vtn, so da stays mid-rail longer after the VQ ramp while ma is already at VQ.
With xo2 back at 1 um and xo3 and xo4 kept at their new widths, the same runs read
3.84 V at typical (xm1) and 3.86 V at fast_cold (the recharge up-shifter's xpa).
Reverting xo3 and xo4 as well changed nothing measurable.

The drawn channel in signoff/dacq.toml
--------------------------------------

On commit 04e04c9 (branch wt_xtr, not merged), signoff/dacq.toml simulated dacq_channel and
dacq_bias from their layouts, with wiring capacitance only. Its channel bench at typical reads exactly what
signoff/channel.toml reads (dead time 14.28 ns, quench delay 2.70 ns, recharge 3.80 ns,
cathode offset -23.9 mV, ``signoff sim signoff/dacq.toml channel --corner typical``).
The rest bench and the model's comparator noise run take single blocks, which the flat
extraction does not hold, so benches/rest.sp and model/noise.sp include the blocks'
schematics themselves. The model's timing run probes the hold-off by its flat names
(xdut.xholdoff_ready). The attempts below are hand runs of the channel deck at typical on
the extracted netlist, with the devices edited in place, unless a corner is named.

A smaller ramp capacitor moved the dead time less than its charge suggests. With xcap at
4 um (24 fF) on 20 uA the dead time was 12.34 ns, with 40 uA into 7.2 um (78 fF, the clear
switch 4 um) 12.36 ns, with 40 uA into the 6.2 um cap 12.37 ns, and with no ramp capacitor
at all 12.38 ns. Below about 24 fF the ramp no longer sets the time. Traces of the trip
comparators show why. The second comparator's tail node carries 28.8 fF of wiring beside
four 8 um drains, and its 21 uA slews it at only 0.31 V/ns, so its pair steers only once
the tail is a body-affected threshold above VDD/2, whatever the ramp does. The first
comparator trips 4 ns after the ramp passes level1, because d2 (19 fF of wiring and the
6 um gain gate) and then out2 (22 fF) charge slowly, and QN falls 1 ns later again, behind
the 2 um pull-up of quench_n.

- Tails of 16 um (40 uA) with the 4 um cap gave 11.27 ns, but the re-arm then came 1 ns
  after M2 closed, before the cathode had settled, and the offset was -49.5 mV. Tails of
  32 um re-armed on a low cathode and gave two DOUT pulses.
- The quench latch's pull-up (xl1, xl2) at 6 um instead of 2 um, with 16 um tails and the
  4 um cap, gave 11.30 ns and -8.5 mV at typical and 10.17 ns and 15.0 mV at fast_cold.
  At slow_hot the channel re-armed before the recharge and gave four DOUT pulses
  (cathode offset -785 mV), because there M2 closes 3.3 ns after QN falls.
- xm2c3 against the 4 um cap's timing: 5.7 um gave -41.1 mV, 5.0 um -16.1 mV, 4.5 um
  -0.2 mV and 4.4 um 2.8 mV. With 16 um tails and the 6.2 um cap, 4.5 um gave 17.0 mV.

On that commit we kept the 6.2 um ramp capacitor, 16 um tails, the 6 um quench latch pull-up and a 5 um
xm2c3. Drawn again, it passes DRC and LVS (``signoff run signoff/channel.toml --only
drc,lvs -j 2``), and over the four corners (``signoff sim signoff/dacq.toml channel
--corner typical,slow_hot,slow_cold,fast_cold -j 2``) the cathode offset is -11.9 to
13.2 mV, the dead time 12.55 to 15.42 ns, the recharge 3.23 to 4.91 ns and the quench
delay 2.31 to 3.58 ns. The recharge no longer counts a dip. The cathode settles once, and
the time goes into the 2.2 to 3.3 ns from QN falling to M2 closing. The dead time can only
come down by the time that path gains, since the channel must not re-arm before the
cathode is back at VQ.

The other benches were run on the kept circuit with the extracted channel:

- Recovery (``signoff sim signoff/dacq.toml recovery --corner typical,slow_hot -j 2``)
  holds every row at typical. At slow_hot the channel is not re-armed 30 ns after the
  first photon in the early, late and after-re-arm cases, and a photon at the last trip
  gives one DOUT pulse at the first step. Two events of 15.4 ns do not fit in the case's
  30 ns, and the channel does re-arm in every trip case, so we read this as the dead
  time, not a hang. The re-quench margins are 1.68 to 2.20 ns (M2 off before the
  keepers), 0.98 to 1.35 ns and 2.67 to 3.55 ns.
- Threshold (``signoff sim signoff/dacq.toml threshold --corner typical --samples 2``)
  reads 200.4 and 219.4 mV, armed in both samples.
- The short stress (``signoff sim build/short.toml stress2 --corner slow_hot``, its cells
  listed as dacq_channel and dacq_bias) reads 3.69 V gate-source on the comparator's
  post_quench latch PMOS (xph3) at 7.06 ns, in the power-up, and 4.11 V drain-source on
  the recharge up-shifter's PMOS cascode (xrch.xpa) at 366.1 ns, in the first event.
- Power (``signoff sim signoff/dacq.toml power --corner typical``) is 3.86 mW on the
  extracted channel (VQ 3.19 mW, VDD 0.67 mW), over the 3.5 mW limit. The schematic of
  the same circuit reads 3.38 mW (``--schematic``), against 3.37 mW before the wider tails
  and latch, so the rest is the wiring charged at each event. The drawing before these
  changes reads 3.89 mW extracted (VQ 3.28 mW, VDD 0.62 mW).
- At typical, ber reads 7.29 photons per one (at most 8), model_timing takes its 13.99 ns
  dead time from the extracted run and so stops outside 8 to 12 ns, nobias rests safe and
  rest holds its three rows (3.31 V gate, 3.31 V drain), each with ``signoff sim
  signoff/dacq.toml BENCH --corner typical``.

None of this was merged. The extracted channel misses the dead time, quench delay,
recharge and power rows and three recovery rows at slow_hot, while the schematic rows
that signoff/dacq.toml judges now are met, so the configuration still simulates the
schematics. The next step is the path from QN falling to M2 closing and the
comparators' inner nodes, against the extracted netlist, and the wiring's share of the
power.

Runs outside CI
---------------

``make top12`` first ran into its 60-minute limit while eight other simulations shared
the machine. Its deck now sets the same trtol as the four-bit deck and its limit is 120
minutes. Run again on the circuit of commit 170f8c4 (schematic, typical, one core beside
three other simulations), it took 28 minutes and read 0 errors over the twelve bits,
with 2.25 ns from the first photon to its count and 10 uA drawn by VDD at rest.
``make powerup`` was started at typical and slow_hot and stopped: the runs with 10 us
ramps take about an hour each on one core, so it stays in signoff/pending.

Sign-off run time
-----------------

The arrivals deck of the clean-clone run at typical was run again by hand for its first
700 ns (the power-up and the first eight arrivals), with ``rusage all``. ngspice took
131 s for 8,826 time points (6,545 accepted, 2,281 rejected) and 29,883 Newton
iterations, about 3.4 an accepted point. The matrix load, which is the evaluation of the
345 PSP devices, took 111 s of it, the factor and solve 13 s. The whole 100-arrival run
has 102,564 points, about 1,000 an arrival, and four fifths of them lie between 1 and
12 ns after each photon. There the steps follow the sequencer's own edges one after the
other (the down-shifter, the hold-off latches, both up-shifters, the trip comparators
and the re-arm), each taking 20 to 90 points at reltol 1e-4. No node rings and no
source forces a small step. A shorter run would need fewer events or fewer devices, and
both are fixed by the rows. The clean-clone CI run of 0f1bc30 took 75 minutes on 8 cores.

Recharge path from the quench latch
-----------------------------------

QN falling to M2 on (RCH_B at VQ - 0.6 V) took 1.57 ns at slow_hot on the schematic,
and the recharge row read 3.08 ns there. Edge times at slow_hot from QN falling through
VDD/2 (hand runs of the deck that ``signoff sim signoff/dacq.toml channel --corner
slow_hot`` writes, with the sequencer, shifter and stack nodes saved) showed three
causes:

- The quench latch let go slowly. trip1 pulled ``quench`` down within 0.15 ns, but
  ``quench_n`` rose 0.6 ns later through two 2 um PMOS in series against the QN driver's
  gates, so QN fell 0.9 ns after trip1.
- RCH waited for QN. It took qn_settled, two inverters behind a level detector on QN,
  and rose 0.53 ns after QN fell.
- The keepers let go only after QP, the QN up-shifter's output, had fallen (0.61 ns)
  and passed the comparator's AOI and NOR (another 0.44 ns), and M2 had to follow them.

The latch's pull-up pair is now 4 um each, and ``quench`` drives two small buffers of its
own: quench_b, which starts RCH, and QH, a new output of the hold-off that feeds the QN
up-shifter in place of QN. The slow RCH conditions (trip1, released_n, trip3_n) are
gathered in rch_ready while the quench is held, so RCH follows quench_b through a
three-input NAND and its inverter. PRE takes quench_n in place of the level detector,
which is gone with qn_settled. At slow_hot QN falling to M2 on is now 1.05 ns and the
recharge 2.59 ns; at typical 0.73 and 1.97 ns, at fast_cold 0.65 and 1.67 ns.

Attempts on the same path, each with ``signoff sim signoff/dacq.toml channel --corner
slow_hot`` and, for stress, the first 16 arrivals of the arrivals list (a scratch copy
of the configuration with ``--count 16``):

================================================  ===========  ==========================
Attempt                                           QN to M2     Outcome
================================================  ===========  ==========================
RCH from quench_n, latch pull-up 6 um              1.29 ns     quench delay 2.51 ns, over
                                                               2.5 ns, from the heavier
                                                               quench_n
Keepers released by a NAND of rch_lo and RCH_B     1.18 ns     4.26 V drain-source on M3a
in the up-shifter (RCH_UP)                                     at 5.4 ns: at the end of
                                                               the VQ ramp rch_lo lags VQ,
                                                               the NAND reads it as low
                                                               and lets the keepers go
M2 driver from rch_hi in three stages              0.92 ns     4.06 V on M3a at 5.3 ns:
                                                               the lagging rch_lo lifts
                                                               rch_hi through the latch,
                                                               so RCH_B falls at power-up
RCH_UP from rb1 into a three-input KEEP NOR        1.21 ns     3.55 V gate on xk3 at
                                                               slow_hot, keep_q kicked
                                                               under VDD; with the stack
                                                               reordered, 3.99 V on M1 at
                                                               typical, NA kicked under
                                                               VDD by the faster release
Kick of rch_hi from s2 instead of s4               1.17 ns     s2 slowed by the 96 fF kick
Keeper release through QH and QP (kept)            1.05 ns     stress as before
================================================  ===========  ==========================

The 0.8 ns aim at slow_hot is not met. The up-shifter takes 0.38 ns from RCH to its
latch and the four stages to RCH_B another 0.64 ns, and neither can be made faster
without loading rch_lo, whose lag at the end of the VQ ramp decides how the power-up
ends. A smaller kick capacitor or a stronger latch PMOS would cure that lag at its
cause, but a stronger latch put 3.95 V on the shifter cascode in an earlier attempt.

Two stress edges came with the changes and were mended where they arise:

- Removing the level detector from QN made QN's rising edge faster, and the starved
  pull-down of qn_mid (xm5d2, 0.5 by 3 um, gate on QN) coupled it into qn_mid, which rose
  0.31 V over VDD, so xm5d3 saw 3.63 V gate-drain. The starving device (xm5d5) now sits
  below a short switch with its gate on VDD, so QN reaches qn_mid through a small gate.
- A faster keeper release kicked NA under VDD through M8's gate-drain capacitance, and
  M1 saw 3.96 V. M8 is now 1 um, enough for M1's 50 uA.

M2's turn-off compensation on the drawn channel
-----------------------------------------------

With the recharge path above, the extracted channel (``make layout``, then ``signoff sim
signoff/channel.toml channel``) leaves the cathode 16 to 44 mV under VQ 5 ns after
re-arm, where the schematic reads -9 to +15 mV, and the recharge figure counts the dip
(5.87 ns at typical, 8.23 ns at slow_hot). The wiring moves the balance of M2's gate
charge against xm2c3 by about 30 mV at every corner. We tried two sizes against the
drawing, each with the RCH_B pull-up cut to 20 um so that M2 lets go more slowly:

=========================  =========================  ===========================
xm2c3                      Schematic offset           Extracted offset, recharge
=========================  =========================  ===========================
6.1 um, 60 um pull-up      -9.4 to 15.2 mV            -44.2 to -16.2 mV, 2.03 to
(kept)                                                8.23 ns
4.5 um, 20 um pull-up      20.2 to 40.1 mV            -7.3 to 13.4 mV, 2.00 to 2.90 ns
5.3 um, 20 um pull-up      -3.5 to 19.3 mV            -32.3 to -8.8 mV, 2.00 to 6.46 ns
=========================  =========================  ===========================

The slower turn-off does not narrow the gap, and no size holds both the schematic's
cathode_offset row, which the schematic sign-off judges, and the extracted recharge. The
size that suits the drawing (4.5 um) waits for the sign-off to simulate the drawn
channel. The gap itself comes from the edge rates: in the drawing RCH_B carries 55 fF
and rises more slowly, so M2 couples less of its gate charge into nr, while rch_n,
which drives xm2c3, keeps its fast edge.

Keeper enable at the end of the power-up
----------------------------------------

With the faster DET_HI edge and the QB path together, the first 16 arrivals at fast_cold
read 3.73 V gate-drain on the AOI's xao2 at 8.7 ns. In the power-up the channel detects
before QP has ever risen, so hold_b is low through xao2 and xao3 when M2 closes, and
KEEP then falls through xk3 (in_recharge) in 0.1 ns and drags hold_b to 2.89 V through
the gates of xk2 and xk4. A 4 um xao2 held hold_b but its own gate lifted hold_b over
VQ on every detection (3.61 V on xk4 at typical). xao3 is now 4 um, xao2 stays at 2 um,
and xk3 is 1 um, since the release in a normal event comes through hold_b and
in_recharge only holds the keepers off afterwards. The short runs read 3.59 V (typical,
xk4) and 3.58 V (fast_cold, xk4) gate-source.

Detection path and comparator power
-----------------------------------

Detection to DET read 2.01 ns at slow_hot on the schematic and the channel drew 3.49 mW at
typical, so the comparator front end and the down-shifter were reworked together. Figures
are from ``signoff sim signoff/dacq.toml BENCH --corner CORNER`` on the schematic unless
stated. Stage delays and idle currents come from hand runs of the channel deck that
``signoff sim`` writes (``build/.../spec/channel/CORNER/run.sp``), with inner nodes saved, the
comparator's VQ and VDD pins fed through 0 V sources and the same options.

Where the time went
~~~~~~~~~~~~~~~~~~~

At slow_hot on the first circuit, from the cathode crossing VQ - 0.2 V:

======================================  ========
Step                                    Delay
======================================  ========
out2 through (VQ + VDD)/2               512 ps
Schmitt output                          296 ps
schmitt_b                               244 ps
DET_HI                                  75 ps
u1 to u4, four upper inverters          470 ps
rising kick to da                       98 ps
det_b, then DET                         314 ps
Total                                   2.01 ns
======================================  ========

The Schmitt trigger tripped only once out2 had fallen to about 3.4 V, 2.6 V below its rest
level, because its feedback PMOS pulled s_p down to VDD. schmitt_b was pulled down by a 3 um
NMOS with 3 V of back bias against 36 um of buffer gates, and det_b by a 1 um NMOS against
18 um. The down-shifter flipped on the kick from u4, four stages after DET_HI, and then
needed two more inverters.

What we changed
~~~~~~~~~~~~~~~

- The comparator tail returns its current into VDD. A 24/0.5 um NMOS (four fingers) with
  its source on VDD is biased from a 2.5 uA diode at VDD, fed from VQ by a PMOS copy of an
  eighth of an IREF unit, and its gate is held to VQ by cap_cmim. The tail current still
  comes from VQ, but VDD takes it back, so the tail costs half its former power. It runs
  at about 83 uA at typical instead of 100 uA. The old tail mirror (five units) and its
  cascode are gone.
- The Schmitt trigger is a single inverter that trips high (4 um PMOS, 0.7 um NMOS) with a
  0.3/4 um PMOS from VQ onto out2, gated by its own output, as current hysteresis. out2
  now falls about 1.5 V before the output moves, against 2.6 V.
- In the buffer xb2 is 8 um, xb1 3 um and xb4 8 um, so both edges of DET_HI are prompt.
- The input pair is 0.45 um long instead of 0.6 um (7.2 um2 a device), and the copies
  have two fingers.
- DET comes from db through one inverter (10 um / 5 um). db is kicked down from u1, one
  stage after DET_HI, and u1 is 12 um / 12 um so that it swings the kick plate quickly in
  both directions. The db limiter is 4 um, u2's PMOS and u3's NMOS 6 um.
- The core latch is no longer symmetric: xla is 5 um against 3 um for xlc, so the latch
  comes up with DET high at power-up. The branch B switch xsb1 is 5 um instead of 8 um.

The layout script's comparator row lost the tail mirror units. Its matched row now holds
the hysteresis and reference units (HRH), and the pair's row takes xmtail and the new
cap_cmim in place of xmtail1.

Failures met on the way
~~~~~~~~~~~~~~~~~~~~~~~

Smaller pair loads
  Diode loads of 2 um with 4 um copies, to cut the d1 and d2 capacitance, left the sense
  device in triode at rest (d1 at 4.38 V over a tail at 4.28 V at slow_hot). The rest
  steering fell and the comparator's idle VQ current rose from 213 to 270 uA at slow_hot
  (hand run). The loads stay at 4 um with 8 um copies.

Output inverter that never fell
  A 0.3/1.5 um NMOS in the output inverter, to raise its trip point, could not pull the
  output down after the power-up once about 10 fF of wiring was put on it (hand run at
  slow_hot with estimated wire loads, 10 fF on each comparator and shifter net and 25 fF
  on DET_HI and DET). The channel stayed in detection and never armed. The NMOS is
  0.7/0.45 um.

Cathode offset at fast_cold
  With the first cut of the new comparator the cathode rested 21.6 mV above VQ at
  fast_cold (``channel --corner fast_cold``, limit 20 mV, 15.8 mV before). The release had
  become slower: from the cathode rising through VQ - 0.6 V to DET_HI falling took 1182 ps
  against 1031 ps, so M2 opened later in the recharge. Moving the tail back to VSS did not
  change it (21.6 mV). A stronger release (xs2 from 0.5 to 0.7 um, xb1 from 2 to 3 um,
  xb4 from 6 to 8 um) gave 16.4 mV. With the db kick taken from u1, a 4 um PMOS in u1
  could not swing the kick plate quickly on the falling edge, DET fell 737 ps after DET_HI
  and the offset read 19.9 mV. The 12 um PMOS brought that to 330 ps and 11.8 mV, and the
  kept circuit reads 15.7 mV.

Tail gate at power-up
  The first tail bias held its gate with cap_cmim to VDD. Its 2.5 uA diode then needed
  about 20 ns after the VQ ramp to lift the gate, so the comparator still held DET_HI high
  when the power-up recharge brought the cathode home. The hold-off re-quenched with the
  cathode at VQ and M4 read 4.44 V drain-source at 30.3 ns (full arrivals run at typical).
  The cap now goes to VQ, so the VQ ramp lifts the gate and the diode only trims it.

Down-shifter latch at the end of the power-up
  The same arrivals runs read 4.24 V drain-source on xna at 5.10 ns (fast_cold) and, once
  the tail gate was mended, 4.30 V at typical (two-arrival runs of the arrivals command,
  ``--count 2``, in a configuration of our own under build/). The latch came up between
  states (da 1.7 V, db 1.9 V) with DET low, because the DET inverter loads db and the
  upper chain, resized, no longer left a kick that pushed da up during the VQ ramp. DET_HI
  rose at 4.4 ns while VQ was still ramping, the falling kick from u1 swung only 1.7 V,
  and branch A closed on u7 over da at 2.2 V. Moving the kick back to u3, or adding a
  second kick from u3, left 4.28 V.

  A stronger xld (0.7 um, with xlc at 2 um) fixed the start but read 4.05 V on xnb at
  15.6 ns in the power-up release, because db then rose too slowly before branch B closed
  on u6. xld at 0.8 um with xlc at 4 um read 3.84 V (typical, xm1) and 3.94 V (fast_cold,
  xnb) and passed the full arrivals runs, but the extracted channel then read 2.06 ns from
  detection to DET at typical, against 1.72 ns with the symmetric latch. With the wiring of
  the drawing (42 fF on u1, 25 fF on the kick plate) the u1 kick no longer beat the 4 um
  xlc, and db waited for the u4 kick. With our wire estimates the schematic at slow_hot
  read 1.84 ns against 1.63 ns.

  The kept latch has symmetric 0.5 um NMOS and xla at 5 um against 3 um for xlc, so it
  comes up with DET high, and the stronger xla only helps da up after the db kick. The
  two-arrival runs read 3.84 V (typical, xm1), 3.86 V (fast_cold, xnb), 3.50 V (slow_hot)
  and 3.57 V (slow_cold) drain-source, and the schematic with wire estimates 1.64 ns at
  slow_hot.

Branch cascode gate over the DET_HI edge
  The stronger buffer and the 12 um u1 inverter steepened the DET_HI edge, which couples
  through xsb1 onto pb and lifts it over VQ. The full arrivals runs read 3.651 V
  gate-source on xpb at 5491.9 ns (typical) and 3.649 V at 5073.5 ns (fast_cold), against
  3.613 V before. In the two-arrival run at typical the largest pb - VMID read 3.582 V
  against 3.550 V on the first circuit. A larger pb keeper (xkb1 at 8 um) made it worse,
  3.600 V, because its own gate couples the same edge. xsb1 at 5 um instead of 8 um gave
  3.524 V. The worst gate then moved to xu4p (3.595 V), because u3 still had the 16 um
  pull-down sized for the kick it no longer drives. xu3n at 6 um and xu2p at 6 um left
  3.594 V on the comparator's xk4, whose gate hold_b is lifted by the same edge (3.556 V
  on the first circuit), so the edge costs about 40 mV of gate margin in the keeper
  enable.

Results
~~~~~~~

Before is commit 87c6caa, after is the kept circuit. Channel rows from ``signoff sim
signoff/dacq.toml channel --corner typical,slow_hot,slow_cold,fast_cold``, extracted rows
from ``make layout`` and ``signoff sim signoff/channel.toml channel --corner
typical,slow_hot`` on the present drawing.

============================  ==========  ==========  ==========  ==========
Figure                        typical     slow_hot    slow_cold   fast_cold
============================  ==========  ==========  ==========  ==========
detect_to_det, before         1.57 ns     2.01 ns     1.70 ns     1.34 ns
detect_to_det, after          0.97 ns     1.12 ns     1.09 ns     0.92 ns
quench_delay, before          1.87 ns     2.43 ns     2.05 ns     1.59 ns
quench_delay, after           1.28 ns     1.55 ns     1.43 ns     1.17 ns
keeper_lead, after            0.37 ns     0.45 ns     0.37 ns     0.34 ns
cathode_offset, before        5.9 mV      -8.0 mV     -9.5 mV     15.8 mV
cathode_offset, after         2.9 mV      -8.6 mV     -11.0 mV    11.1 mV
dead_time, after              9.70 ns     10.29 ns    9.76 ns     8.83 ns
detect_to_det extracted, bef  2.54 ns     3.26 ns
detect_to_det extracted, aft  1.81 ns     1.67 ns
quench_delay extracted, bef   2.99 ns     3.90 ns
quench_delay extracted, aft   2.27 ns     2.30 ns
============================  ==========  ==========  ==========  ==========

At slow_hot the new path takes 870 ps from detection to DET_HI (1127 ps before) and
249 ps from DET_HI to DET (882 ps before), in a hand run of the channel deck.

One channel at 20 Mcounts/s draws 3.041 mW at typical (VQ 2.733 mW, VDD 0.307 mW), against
3.487 mW (VQ 3.003 mW, VDD 0.483 mW) before (``signoff sim signoff/dacq.toml power
--corner typical``). The comparator alone, armed, draws 149 uA from VQ and returns 127 uA
into VDD at typical, against 186 uA and 66 uA before (hand run, 0 V sources in the
comparator's VQ and VDD pins).

The threshold over 30 fixed-seed samples a corner reads 176.6 to 210.4 mV (typical),
200.6 to 232.9 mV (slow_hot), 197.8 to 229.2 mV (slow_cold) and 154.9 to 189.5 mV
(fast_cold). The recovery and rest benches hold every row at the four corners. The full
arrivals runs read:

=========  =======  ======================================  =======  ================================
Corner     Gate     Device                                  Drain    Device
=========  =======  ======================================  =======  ================================
typical    3.597 V  xcomparator.xk4 at 1784.7 ns            3.839 V  xholdoff.xar1 at 3428.6 ns
fast_cold  3.591 V  xshift_dn.xpb at 5073.3 ns              3.877 V  xshift_up.xrch.xpa at 4970.7 ns
=========  =======  ======================================  =======  ================================

Before, the typical run read 3.613 V on xshift_dn.xpb at 5492.7 ns and 3.842 V on xm1.
The 3 mV of gate margin left on xk4 comes from the DET_HI edge, which lifts hold_b
through the keeper enable's AOI (3.556 V on the first circuit in the two-arrival run).
Those devices lie outside the sections changed here.

The recharge row misses at slow_hot on the schematic before and after (3.080 ns against
3.0 ns). On the present drawing the extracted dead time falls with the detection delay
(14.55 to 13.87 ns at typical, 16.12 to 14.48 ns at slow_hot) but still misses, and the
extracted cathode offset reads -29.3 and -43.1 mV (-27.6 and -41.5 mV before).

Attempts not kept
~~~~~~~~~~~~~~~~~

Each is a hand run against the circuit of its time, slow_hot, detection to DET.

- Tail of 100 uA instead of about 85 uA: 40 to 90 ps faster, 20 uA more from VQ at typical
  (the copies take more at rest as the pair steers less).
- Pair 24 um wide: 7 uA less from VQ, 50 ps slower.
- Copies equal to the loads (4 um): 13 uA less from VQ, 87 ps slower.
- Sink and out2 copy twice as large: 12 to 20 ps faster, 28 uA more from VQ.
- Hysteresis PMOS at 0.3/2 um: 21 ps faster, threshold 4 to 5 mV higher (3 samples at
  typical and slow_hot). At 0.3/12 um: 100 ps slower.
- Output PMOS xs1 at 6 um: no gain, because out2 carries more gate.
- Kicks of 100 fF instead of 150 fF: the DET stage took 190 to 200 ps instead of 100 to
  115 ps.

Hold-off trip comparators
-------------------------

We tried a second timer that reads one ramp at taps of 1/8 (level1) and 3/8 (level3)
of VDD on an eight-segment rppd ladder, so the quench hold ends at a third of the last
trip's level. The ramp is 150 fF of cap_cmim (10 um square) on 26.7 uA. Three
series units set the reference at a third of IB, and each of the two sources
carries twice the reference. Below 0.8 V the comparators' and the empty
inverter's gates and the clear switch's drain add 7.6 fF (schematic, from the
source current and the slope at typical). Near level3 this rises to 14.7 fF,
because trip1's input device has turned off and no longer follows the ramp.
With the 5 fF of wiring budgeted for the compact drawing the capacitor is then
7.6 times the rest of the node, short of the tenfold rule.

Both comparators are PMOS pairs on diode loads. The level side is mirrored six
times through a cascode, biased at the ladder's middle tap, into a node held up
by a 2 uA pull-up. The pull-up is cut as the trip rises, which latches the
trip. trip1's 12 uA tail wakes with the ramp, and trip3's wakes at trip1. Trickles
of 0.25 uA hold trip1's tail and both level sides a threshold off ground. trip3
is released only once trip1 has fallen.

Figures are the channel bench (``signoff sim signoff/dacq.toml channel --corner
C``) on the schematic unless stated.

Trip delays that set the dead time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first comparators fired 2.49 ns (trip1) and 1.90 ns (trip3) after the ramp
crossed their levels at typical. At slow_hot they took 3.02 and 2.17 ns and at
fast_cold 2.22 and 1.71 ns, so trip1 alone spread by 0.80 ns. Extracted from the
present drawing they took 4.82 and 3.84 ns at slow_hot and 3.48 and 2.98 ns at
fast_cold. We tried the following in the holdoff bench (a scratch configuration
with benches/holdoff.sp added) before one came close.

1. An always-on trip1 with a 4 uA tail, 2 um inputs, a mirror gain stage and
   the well on the tail. It gave 2.85 and 4.27 ns. A third to all of the tail
   went into the tail node as it followed the ramp. The tail node carries the
   level side's gate-source capacitance, the pair's junctions and, with the
   well on the tail, the well. d2 took 2 ns to rise after the crossing.
2. The pull-up was two 8 um by 2 um devices on out2 itself. Their drains held
   out2's fall to 1.3 V/ns (1.72 and 1.95 ns). The pull-up now sits behind
   the cut switch, so its drain is off out2.
3. An 8:1 gain mirror with no cascode. DIBL let the output device carry 35
   times the diode's current while armed (5.3 uA wasted). As out2 fell, about
   4 uA left d2 through the mirror's gate-drain capacitance, so d2 stalled at
   0.78 V (1.83 and 2.10 ns). A cascode now holds the mirror's drain near the
   diode's drain voltage.
4. A pull-up at L = 1 um delivered 43 uA where the ratio to the 2 um
   reference gave 24 uA. The stage's threshold then sat at the top of d2's
   range and it never tripped cleanly (3.46 ns). All comparator mirrors now
   use L = 0.5 um, the reference diode too.
5. A 16 um by 2 um tail took about 19 fC of channel charge out of the tail
   node as it woke and dipped it to 0.55 V. The tail is now 6 um by 0.5 um.
6. Switching the gain mirror off while armed kicked d2 at DET, down by 0.2 V
   with a foot switch at its source and up by 0.15 V with the cascode's gate
   on RUN. The second gave trip1 0.54 ns, but out2 sagged to 2.0 V at DET and
   trip3 took 1.49 ns. The cascode's gate is now the static middle tap, and
   each mirror carries about 1.8 uA while armed.
7. A plain NMOS switch sharing trip1's trickle with trip3's d2 kicked both
   from 0.59 to 0.39 V as it opened. Half-size dummies on RUN take the charge
   back (0.58 V).
8. The tails at 16 uA with the output drivers three times wider gave 0.80 and
   1.18 ns at slow_hot, but the drivers' crowbar and the reset fight between
   the preset and the mirror took the timer to 68.8 uA at 20 Mcounts/s,
   2.8 uA over the first timer's. The drivers went back to their old sizes
   and the tails to 12 uA (64.3 uA).
9. A weaker preset (L = 1 um) cut the reset current further but stretched the
   re-quench in the holdoff bench from 1.32 to 2.09 ns, because the quench
   latch waits for trip1 to fall. Not kept.
10. Inputs of 8 um instead of 4 um added ramp and tail capacitance and made
    both delays 0.1 ns longer. Not kept.
11. The shared trickle left trip3's level side floating during the ramp, and
    on the present drawing ramp_empty couples 3.3 fF onto it. Each level side
    now has its own 0.25 uA trickle, which also brought trip3 from 1.23 to
    0.96 ns at slow_hot on the schematic.
12. With that change trip3 let go before trip1 at re-arm, since the cleared
    ramp falls below level3 before level1. PRE saw trip1 without trip3 and
    gave a second 0.25 ns pulse on every event. The power bench read
    3.514 mW, over the 3.5 mW limit, and the holdoff bench counted 16 PRE
    pulses for 8 events. trip3's preset now waits for trip1 to fall. At first
    that stretched the re-quench to 2.32 ns, because trip1's 0.5 um preset
    needed about 1 ns to beat its mirror. The preset is now 1.5 um, and the
    re-quench takes 1.39 ns (1.32 ns before). Power is 3.478 mW.

Its last version gives these delays on the schematic:

==========  =====  =====  =====  =========
Corner      trip1  trip3  ramp   dead time
==========  =====  =====  =====  =========
typical     0.90   0.88   8.50   10.39
slow_hot    1.06   1.00   8.63   11.12
slow_cold   0.85   0.82   8.33   10.41
fast_cold   0.82   0.81   7.74   9.35
==========  =====  =====  =====  =========

The spread between slow_hot and fast_cold is 0.24 ns for trip1 and 0.19 ns
for trip3 on the schematic. The timer (bias, ramp, ladder and comparators)
draws 63.5 uA at 20 Mcounts/s in the holdoff bench at typical, against 66.0 uA
for the first timer.

Trip delays on the present drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the present drawing (``make layout``, then ``signoff sim
signoff/channel.toml channel --corner C``) the spread is far over the limit.
At slow_hot trip1 takes 2.52 ns and trip3 3.99 ns, at fast_cold 1.57 and
3.02 ns, and the dead time reads 16.8 and 13.6 ns (first timer 4.82 and
3.84 ns, 3.48 and 2.98 ns, 16.1 and 13.0 ns). The drawing puts 33 fF on each
d2, 26 fF on tail1 and 27 fF on the ramp. quench_n couples 2.7 fF onto trip1's
d2 and kicks it by about 0.3 V at DET, and the trickle then needs most of the
ramp to bring it back. An earlier version with a shared trickle read 4.21 and
4.74 ns at slow_hot, and the same circuit with smaller ramp sources read 6.74 ns
for trip3, because the rows moved and ramp_empty came to lie beside trip3's
d2. The figures on this drawing follow its routing more than the circuit.

We estimated the compact drawing by adding 6 fF to every inner comparator net,
10 fF to trip1 and trip3, 4 fF to each d2 and 5 fF to the ramp, on the
schematic in scratch copies of the holdoff runs. These are ideal capacitors,
so it is an estimate, not a run of a drawing. trip1 then took 2.25 ns at
slow_hot and 1.72 ns at fast_cold, and trip3 2.27 and 1.73 ns, so each spread
grows to about 0.53 ns. Each group of nets adds about 0.3 ns at
slow_hot: the d2 nodes, out2, and the cascode and pull-up nodes. The decision
is made at a fraction of a microamp on d2, where a few femtofarads take
nanoseconds to charge.

Recharge at slow_hot before this work
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The channel bench at slow_hot reads a recharge of 3.079 ns on the schematic,
over the 3.0 ns limit, with the first timer (3.0796 ns) as with this one
(3.0794 ns). The timer does not set it, since QN falling to the cathode at
VQ - 50 mV runs through the stack and the up-shifter.

Trip comparators on the drawn channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the comparators above merged into the block-cell drawing, the extracted channel
reads trip3 9.3 to 10.6 ns after the ramp crosses level3 and a dead time of 18.9 to
22.0 ns (``signoff sim signoff/channel.toml channel`` at the four corners), against
11.9 to 14.9 ns with the first timer on the same drawing. Waveforms of trip3 at typical
show why. At DET, trip3's d2 falls from 0.58 V to 20 mV and stays there, because its
track carries 11.2 fF to hold_ramp, which falls as the ramp is released, out of 58.8 fF
in all (13.2 fF to trip1's d2). Its 0.25 uA trickle would need about 80 ns to bring it
back, and the trickle cannot be raised past a sixth of the pull-up's 2 uA without
tripping the gain stage while armed. A pull-up of 6 uA changed nothing on the drawing
(dead time 19.1 to 22.4 ns). The comparators need d2 under the 10 fF budget and away
from hold_ramp.

The same timer also lost a run. In the threshold bench at typical (``signoff sim
signoff/dacq.toml threshold --corner typical``, 30 samples), sample 19 stopped at 12.6 ns
with a time step too small at node ibias, while samples 1 to 20 of the first timer all
completed on the same circuit otherwise. DET is high through the power-up, so trip1 is
enabled while pbias still settles and the ramp climbs at 0.04 V/ns. Because trip1 fires
once d2 carries a sixth of the pull-up's current, it decides with the ramp still 0.23 V
under level1, and out2 then falls so slowly that its latching pull-up closes over
nanoseconds. With the extracted dead time 5 to 7 ns longer than the first timer's and a
run that stops, this timer was not kept. The channel carries the first timer, and its
trip delays stay open on the drawn channel.

The channel redrawn in block cells
----------------------------------

We redrew the channel with each block as a cell of its own, drawn from a table of rows in
``layout/dacq_channel.py``, and the blocks set around the loop in two bands. The automatic row
arranger is gone, and the order of each row is the table's. Figures are from ``make layout``,
``signoff run signoff/channel.toml --only drc,lvs,pex -j 2``, ``signoff extract
signoff/channel.toml dacq_channel`` and ``signoff sim signoff/channel.toml channel --corner
CORNER`` on the extracted channel.

The drawing came down from 128,985 um2 to 92,275 um2, against a budget of 45,000 um2, and its
wiring stayed near 3,070 fF (3,091 fF), against 1,200 fF. The steps, each DRC and LVS clean:

=====================================================================  ===========  =========
Step                                                                   Area (um2)   Wiring
=====================================================================  ===========  =========
first drawing, arranger and flat columns                                   128,985   3,070 fF
blocks as cells in table order, sources on the tie strapped                165,228
rails left of the rows, device gap 2.6 to 1.5 um                           145,832
one channel between two rows, facing rows, fingers split above 4 um        126,395
hold-off in two columns, upper band of four blocks                         103,929   3,263 fF
matched sets over two rows, down-shifter below the comparator               90,476   3,140 fF
timing devices ordered and the up-shifter flush                             93,845   3,094 fF
present drawing, the hold-off's columns 4 um apart                          92,275   3,091 fF
=====================================================================  ===========  =========

Timing nets longer than in the arranged drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the rows in schematic order, the first two-band placement of the block cells left QN at
74 fF, RCH_B at 85 fF and CATH at 64 fF (43, 58 and 36 fF in the arranged drawing). The rows
that carry the nets between blocks lay away from the corridor, so each of those nets climbed the
whole block on its riser. We turned the blocks over so that the VQ wells and the upper NMOS face
the corridor in the upper band and the core outputs in the lower band, and ordered the devices of
each timing net to the end of their row that faces the other block. CATH came back to 36 fF and
KEEP to 27 fF (38 and 27 fF now), but QN, DET and RCH_B still read 45 to 60 fF, because every net
between blocks runs on one corridor track across the channel.

Dead time longer with the ramp spread over five rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the ramp sources, the clear switch, the ramp capacitor and both trip pairs in five rows of
the ramp column, the ramp net carried 34 fF and the extracted dead time at typical read 15.76 ns
(ramp_ns 12.82). We put the sources and the second pair in one VDD row, facing the clear switch
and the ramp capacitor, with the first pair's tail1 well right above, so the ramp meets two
neighbouring channels. The ramp came down to 26.5 fF and the dead time to 14.20 ns at typical
(ramp_ns 11.28), below the 14.55 ns of the arranged drawing.

Keeper non-overlap under the limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The keepers let go when QP falls, and M2 closes when RCH_B falls. The block cells made the
recharge path's inner nets lighter (rch_lo, rb1 and rb2 of the up-shifter) while QN, QP and KEEP
grew, and the non-overlap read 0.096 ns at typical against at least 0.1 ns. Placing the
comparator's QP gates next to its keeper drivers gave 0.13 to 0.15 ns at typical, but slow_hot
then read 0.067 ns. The up-shifter's rows ended at its left, far from the stack, and its kick capacitors sat
at the end of the upper NMOS row, so QP's driver and the QN inputs lay 50 to 80 um from the stack.
We drew the up-shifter's rows flush right, towards the stack, and moved its kick capacitors to the
far core row. QN came to 45 fF and QP to 31 fF, and the non-overlap reads 0.37 ns at typical,
0.34 ns at slow_hot, 0.28 ns at slow_cold and 0.39 ns at fast_cold.

First trip slower when the ramp column was flush right
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Drawing the ramp column flush right, towards the sequencer, cut hold_ramp from 54 to 33 fF and the
wiring by 50 fF, but trip1 fired 8.90 ns after detection against 8.08 ns at typical (trip1_delay_ns
5.31 against 4.30), which moves the start of the recharge by 0.8 ns, and the column grew by 13 um.
We kept the ramp column left aligned. The first trip is still 0.3 to 0.35 ns slower than in the
arranged drawing at every corner, because trip1 crosses the corridor between the hold-off's two
columns to its eight gates in the sequencer (73 fF against 44 fF).

Two narrower hold-off columns that cost more than they gave
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lower band (353 um) is wider than the upper one (316 um), so we tried to narrow the hold-off's
columns. Moving the sequencer's six small capacitors from the end of its output NMOS row into the
VDDD row brought the channel to 86,632 um2, but a capacitor's via stacks keep risers out of its
row, and the VDDD row is the one that every pin of the column crosses. The pins of QN, RCH and PRE
were pushed 70 to 100 um to the right, and QN read 68 fF against 45 fF, RCH 62 fF and PRE 36 fF.
Drawing the ramp column's free MOS with fingers of up to 8 um shortened its row of 8u/2u tails and
sources from 128 to about 100 um and brought the channel to 91,147 um2, but the taller rows moved
the ramp's channels apart, the ramp net rose from 26.5 to 29.3 fF and the dead time at typical from
14.16 to 14.42 ns. We kept neither.

Metal2 spacing at the tracks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first merged channels failed DRC with V2.a, V2.b and M2.b. Two stubs of one net that landed
within 0.4 um of each other on one track each took a Via2, and the cuts overlapped. We let a stub
that lands within 1 um of a via of its own net join it on Metal2. A later drawing failed M2.b at a
0.05 um notch between two such joins, so stubs of one net are now gathered into one run as long as
each lands less than 1.2 um from the last, and the run takes one via. A 0.8 um stub of a rail that
stood 1.4 um from the previous device's drain bar left 0.2 um, so rail stubs are 0.6 um wide.

Extracted run time
~~~~~~~~~~~~~~~~~~

Splitting fingers wider than 4 um (10 um in the stack) keeps a row as high as its narrowest
devices need, but Magic extracts one MOS a finger. The extracted channel holds 523 MOS and 2,059
capacitors against 427 and 1,881, and the channel bench takes about 14 s against 11.6 s. This adds
to every extracted run once signoff/dacq.toml takes the drawn channel.

Found outside the repository
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- ../shared/tool-notes.md says that [[spec]] rows can judge CELL.wiring_fF from pex. signoff 1.6c
  refuses such a row with "there is no [[bench]] named dacq_channel yet", and report.json records
  the pex figure as not recorded. We added a command bench named dacq_channel
  (``benches/wiring.py``) that sums the wiring capacitors of ``$SIGNOFF_NETLIST`` and prints
  wiring_fF, so the row on dacq_channel.wiring_fF judges the extracted wiring.
- The kit's KLayout LVS deck extracts every ptap1 and ntap1 as a tap device between the tie and
  its substrate or well, so it expects tap devices and well nets in the schematic. Our schematics
  put each bulk on its supply, and ``make lvs-klayout`` fails with 355 of 460 device pairs and 155
  of 184 nets mismatched.

Fault verdict hidden by output buffering
----------------------------------------

In the clean-clone run of commit a9b5673 the planted fault ramp_cap_quarter_model
failed, because its command's output did not end with "lies outside 8 to 12 ns",
although the model's dead time with the quarter-size ramp capacitor read 6.36 ns and the
timing script said so. The script wrote its figures to stdout and the verdict to stderr.
Without PYTHONUNBUFFERED the figures were flushed at exit, after the verdict, and
``signoff sim`` reports only the last line of a failed command. The script now flushes
its figures before the verdict, and tests/test_timing.py runs it without
PYTHONUNBUFFERED and checks that the verdict is the last line.

Quench delay after a long rest
------------------------------

A photon on a channel that had rested for a while was quenched late. On the extracted
channel at slow_hot the quench delay was 2.24 ns for a photon 300 ns after an event, 2.26 ns
after 1 us of rest and 2.81 ns after a second, against 2.5 ns (1.90 ns at typical and 1.69 ns
at fast_cold after a second). The falling edge of u1 reaches db in dacq_shift_dn through the
plate kick_b and xlimit_b, an NMOS gated at VDD. Right after an event the plate sits near
VDD - Vtn, where the kick acts at once. Between events nothing but the subthreshold current of
xlimit_b set its level, and that current lifted the plate by about 75 mV a decade of rest, to
2.92 V after a second at slow_hot. The first part of the next kick was then spent bringing the
plate back down to where xlimit_b conducts, and detection to DET grew from 1.56 to 2.12 ns.
The channel bench fires its photon 300 ns after the power-up, with the plate still at its
post-event level, so no bench had shown it. The idle bench (benches/idle.sp) now fires one
photon after a second at rest. The rest takes few steps, because nothing moves, and the run
takes about 35 s on the extracted channel. Its 1 ms steps would merge the photon's breakpoints,
so the deck sets minbreak.

The fix is a bleeder from the plate to VSS (xbleed_b, 0.3u/20u, gate at VDD), which draws 3 to
7 uA through xlimit_b and holds the plate where xlimit_b just conducts: 1.94 to 2.32 V over the
corners after a second at rest. On the extracted channel the quench delay after a second at
rest is now 1.60 to 2.23 ns, and 300 ns after the power-up 1.60 to 2.22 ns, against 1.60 to
2.24 ns before. kick_a needs no bleeder, because at rest it sits on da at 0 V through xlimit_a,
which is on (under 0.1 uV after 100 ms of rest on the extracted channel at slow_hot).

Two other sizes were tried on the drawn channel. A 0.3u/40u bleeder (1.5 to 3.3 uA) made the
down-shifter 99 um wide instead of 68 um, and a 0.3u/10u one (6 to 14 uA) 70 um. Both held the
idle quench delay, but with the wiring that followed them the extracted recharge at typical
went from 2.33 to 5.69 and 5.58 ns. After M2 turns off, the drawn channel's cathode dips to
VQ - 50.0 mV at typical without a bleeder, VQ - 51.4 mV with the 40u one and VQ - 48.1 mV with
the 20u one, and the recharge takes the last crossing of VQ - 50 mV, so the figure at typical
turns on a few millivolts of that dip. The 0.3u/20u bleeder keeps 2.33 ns.

The bleeder's gate and junction load the plate, so the rising kick at the end of an event lifts
db about 60 mV less. In the arrivals bench at fast_cold this raises the drain-source voltage of
xnb at the end of the power-up event (10.2 ns) from 3.89 to 3.96 V on the schematic, against
4.0 V. In the first 20 ns of the same deck every bleeder tried read 3.95 to 3.99 V (gate at VDD
with 10, 20 and 40 um, or diode-connected), and dropping xclamp_b to take back its load gained
only 10 mV, so xclamp_b was kept.

Threshold samples that stopped in the power-up
----------------------------------------------

With the down-shifter's bleeder in place, threshold sample 5 at typical stopped at
11.7 ns ("timestep too small", trouble at node ibias) in the clean-clone run of commit
5569caf. Every stop of this kind fell where the hold-off's first trip comparator snaps
during the power-up (out2 falling about 0.4 V/ns), on a step of 0.5 ns, the bench's
largest. From there no smaller step converged, not even with 100 iterations a step in
place of 10, and every device read NaN afterwards. The bleeder itself is not the cause:
the same sample completed with a 19 um or 40 um bleeder, with its gate at VSS, or under
Sparse in place of KLU, and under Sparse sample 11 stopped instead, at 15.4 ns, the same
way.
The threshold bench was the only channel bench that crossed the power-up with steps of
0.5 ns. It now takes at most 0.2 ns, as the channel bench does, and all 120 samples
complete at the four corners (157.5 to 232.4 mV, as before). The cause inside the
Newton iteration has not been found.
