.subckt dacq_holdoff DET IB VDD VSS VDDD QN PRE RCH DOUT

* BIAS
xbias IB IB VSS VSS sg13_hv_nmos w=6u l=10u ng=1 $ unit shared with the comparator mirrors
xleg1 pbias IB leg1 VSS sg13_hv_nmos w=6u l=10u ng=1 $ six units in series give 3.3 uA
xleg2 leg1 IB leg2 VSS sg13_hv_nmos w=6u l=10u ng=1 $ six units in series give 3.3 uA
xleg3 leg2 IB leg3 VSS sg13_hv_nmos w=6u l=10u ng=1 $ six units in series give 3.3 uA
xleg4 leg3 IB leg4 VSS sg13_hv_nmos w=6u l=10u ng=1 $ six units in series give 3.3 uA
xleg5 leg4 IB leg5 VSS sg13_hv_nmos w=6u l=10u ng=1 $ six units in series give 3.3 uA
xleg6 leg5 IB VSS VSS sg13_hv_nmos w=6u l=10u ng=1 $ six units in series give 3.3 uA
xrefa1 pbias pbias refa1 VDD sg13_hv_pmos w=1u l=2u ng=1 $ two stacks of three fingers carry two thirds of a finger's current
xrefa2 refa1 pbias refa2 VDD sg13_hv_pmos w=1u l=2u ng=1 $ two stacks of three fingers carry two thirds of a finger's current
xrefa3 refa2 pbias VDD VDD sg13_hv_pmos w=1u l=2u ng=1 $ two stacks of three fingers carry two thirds of a finger's current
xrefb1 pbias pbias refb1 VDD sg13_hv_pmos w=1u l=2u ng=1 $ two stacks of three fingers carry two thirds of a finger's current
xrefb2 refb1 pbias refb2 VDD sg13_hv_pmos w=1u l=2u ng=1 $ two stacks of three fingers carry two thirds of a finger's current
xrefb3 refb2 pbias VDD VDD sg13_hv_pmos w=1u l=2u ng=1 $ two stacks of three fingers carry two thirds of a finger's current
xhold pbias VDD cap_cmim w=10u l=10u $ holds pbias while the ramp switches move

* Each step on pbias moves T3 by about 0.2 % a millivolt. Every dummy below
* is driven against one such step: xcancel against the ramp switches, and
* xcancel1 and xcancel3 against a ramp source that a snapped ramp drives
* into triode.
xcancel enable pbias enable VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=5 $ half-width fingers, tuned for the least step on pbias
xcancel1 trip1_b pbias trip1_b VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=2 $ one finger, tuned like xcancel
xcancel3 trip3_b pbias trip3_b VDD sg13_hv_pmos w=0.5u l=2u ng=1 m=2 $ same as xcancel1

* RAMP 1
* Once the trip inverter switches, the snap device lifts the ramp to VDD.
* This sharpens the trip and ends the crowbar current of the slow ramp.
xsource1 drain1 pbias VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=4 $ four fingers of 5 uA
xswitch1 ramp1 enable_n drain1 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ small, its junction steps the ramp
xclear1 ramp1 enable_n VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ empties either ramp within 0.25 ns, well before a re-quench
xcap1 ramp1 VSS cap_cmim w=4.05u l=4.05u $ sets T1
xtripn1 trip1_n ramp1 tail1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ small gate on the ramp
xlimit1 tail1 VDD VSS VSS sg13_hv_nmos w=0.5u l=5u ng=1 $ caps the crowbar current of the slow ramp, sets the trip near 0.6 VDD
xbypass1 tail1 trip1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ shorts the limit once tripped
xtripp1 trip1_n ramp1 VDD VDD sg13_hv_pmos w=0.8u l=0.4u ng=1 $ small gate on the ramp
xsnap1 ramp1 trip1_b enable VDD sg13_hv_pmos w=0.7u l=0.4u ng=1 $ fed from enable, so it never fights the clear switch

* RAMP 3
xsource3 drain3 pbias VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=4 $ four fingers of 5 uA
xswitch3 ramp3 enable_n drain3 VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ same as ramp 1
xclear3 ramp3 enable_n VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ same as ramp 1
xcap3 ramp3 VSS cap_cmim w=6.55u l=6.55u $ sets T3
xtripn3 trip3_n ramp3 tail3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ same as ramp 1
xlimit3 tail3 VDD VSS VSS sg13_hv_nmos w=0.5u l=5u ng=1 $ same as ramp 1
xbypass3 tail3 trip3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ same as ramp 1
xtripp3 trip3_n ramp3 VDD VDD sg13_hv_pmos w=0.8u l=0.4u ng=1 $ same as ramp 1
xsnap3 ramp3 trip3_b enable VDD sg13_hv_pmos w=0.7u l=0.4u ng=1 $ same as ramp 1

* RAMP ENABLE
xenn1 enable_n busy VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ light load
xenp1 enable_n busy VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ light load
xenn2 enable enable_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ light load
xenp2 enable enable_n VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ light load

* QUENCH GATE
* quench_n = not (DET and ready or busy and trip1_b)
xqa quench_n DET qa VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ fast path, DET load under 10 fF
xqb qa ready VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ fast path
xqc quench_n busy qc VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ holds only
xqd qc trip1_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ holds only
xqe qm DET VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 $ minimum, keeps DET load down
xqf qm ready VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ ends quench at T1
xqg quench_n busy qm VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ ends quench at T1
xqh quench_n trip1_b qm VDD sg13_hv_pmos w=3u l=0.4u ng=1 $ ends quench at T1

* QN DRIVER
xqnn QN quench_n VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ ends quench within 0.15 ns into the switch gates
xqnp QN quench_n VDD VDD sg13_hv_pmos w=6u l=0.4u ng=2 $ sets the 0.25 ns DET to QN delay into 80 fF

* BUSY LATCH
xbna busy quench_n bm VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ light load
xbnb bm busy_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ light load
xbpa busy quench_n VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ sets quickly
xbpb busy busy_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ light load
xbnc busy_n busy bn VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ light load
xbnd bn trip3_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ light load
xbpc busy_n busy VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ light load
xbpd busy_n trip3_b VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ resets quickly at T3

* The caps hold busy low and lift busy_n while the supplies come up, so the
* cell starts ARMED even before the bias has settled.
xstart busy VSS cap_cmim w=1.5u l=1.5u $ start in ARMED
xstart_n busy_n VDD cap_cmim w=1.5u l=1.5u $ start in ARMED

* RE-ARM DELAY
* ready rises about 0.35 ns after busy falls, so a re-quench comes 0.6 to
* 1.2 ns after RCH falls, once the recharge switch has opened.
xan1 arm1 busy_n VSS VSS sg13_hv_nmos w=0.5u l=0.7u ng=1 $ slow fall
xap1 arm1 busy_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ minimum stage
xan2 arm2 arm1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum stage
xap2 arm2 arm1 VDD VDD sg13_hv_pmos w=0.5u l=0.7u ng=1 $ slow rise
xan3 arm3 arm2 VSS VSS sg13_hv_nmos w=0.5u l=0.7u ng=1 $ slow fall
xap3 arm3 arm2 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ minimum stage
xan4 ready arm3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ drives the fast path
xap4 ready arm3 VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1 $ drives the fast path

* TRIP BUFFERS
xt1n trip1 trip1_n VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 $ long, limits the crowbar on the slow trip1_n
xt1p trip1 trip1_n VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ light load
xt1bn trip1_b trip1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ drives the quench gate
xt1bp trip1_b trip1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ drives the quench gate
xt3n trip3 trip3_n VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 $ same as trip1
xt3p trip3 trip3_n VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ same as trip1
xt3bn trip3_b trip3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ same as trip1_b
xt3bp trip3_b trip3 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 $ same as trip1_b

* PRECHARGE PHASE
xlown qn_low QN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ trips near 1.6 V, just below VDD/2
xlowp qn_low QN VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1 $ trips near 1.6 V, just below VDD/2
xpa phase_n trip1 pa VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ light load
xpb pa qn_low VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ light load
xpc phase_n trip1 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ light load
xpd phase_n qn_low VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ light load
xphn phase phase_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum stage of T2
xphp phase phase_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ minimum stage of T2
xdn1 hold1 phase VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 $ slow stage of T2, sets the PRE width
xdp1 hold1 phase VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ minimum stage of T2
xdn2 hold2 hold1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum stage of T2
xdp2 hold2 hold1 VDD VDD sg13_hv_pmos w=1u l=0.6u ng=1 $ slow stage of T2, sets the PRE width
xdn3 hold3 hold2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ stage of T2, ends PRE
xdp3 hold3 hold2 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ stage of T2, ends PRE
* arm3 keeps late low while ready is high, so phase cannot raise RCH
* when a re-quench sets busy before the old phase has cleared.
xla late_n phase la VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ three in series
xlb la busy lb VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ three in series
xlc lb arm3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ three in series
xld late_n phase VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ light load
xle late_n busy VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ light load
xlf late_n arm3 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ light load

* PRE OUTPUT
* PRE is trip1, qn_low and hold3 together, so the reset at T3 cannot pulse it.
xpra pre_n qn_low prea VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 $ three in series
xprb prea trip1 preb VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 $ three in series
xprc preb hold3 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 $ three in series
xprd pre_n trip1 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ light load
xpre pre_n qn_low VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ light load
xprf pre_n hold3 VDD VDD sg13_hv_pmos w=1.5u l=0.4u ng=1 $ ends PRE quickly
xpron PRE pre_n VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ drives the pre-charge inverter, about 40 fF
xprop PRE pre_n VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2 $ drives the pre-charge inverter, about 40 fF

* RCH OUTPUT
* RCH rises with PRE. The up-shifter's own delay is the pre-charge window, so
* M2 closes about 0.5 ns into PRE, after the cathode has reached VMID - Vtn.
xrca RCH late_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ light load
xrcc RCH trip3 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 $ ends recharge at once at T3
xrcd rcm1 trip3 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ two in series, 40 fF load
xrce RCH late_n rcm1 VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ two in series, 40 fF load

* DOUT LEVEL SHIFT
xdon1 dout_n QN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ light load on QN
xdop1 dout_n QN VDDD VDDD sg13_hv_pmos w=1u l=0.4u ng=1 $ off while QN is above VDDD
xdon2 DOUT dout_n VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ 20 fF load at VDDD
xdop2 DOUT dout_n VDDD VDDD sg13_hv_pmos w=4u l=0.4u ng=1 $ 20 fF load at VDDD

.ends dacq_holdoff
