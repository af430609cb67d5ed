.subckt dacq_holdoff DET IB VDD VSS VDDD QN QB PRE RCH DOUT

* BIAS
* The ramp sources and the trip comparators take separate bias nodes, because
* the comparator tails switch on as the ramp starts and would kick the ramp current.
xbias IB IB VSS VSS sg13_hv_nmos w=6u l=10u ng=1 $ unit shared with the comparator mirrors
xleg1 pbias IB leg1 VSS sg13_hv_nmos w=6u l=10u ng=1 $ four units in series give 5 uA
xleg2 leg1 IB leg2 VSS sg13_hv_nmos w=6u l=10u ng=1
xleg3 leg2 IB leg3 VSS sg13_hv_nmos w=6u l=10u ng=1
xleg4 leg3 IB VSS VSS sg13_hv_nmos w=6u l=10u ng=1
xref pbias pbias VDD VDD sg13_hv_pmos w=4u l=2u ng=1
xhold pbias VDD cap_cmim w=12u l=12u
xtleg1 pbias_trip IB tleg1 VSS sg13_hv_nmos w=6u l=10u ng=1 $ four units in series give 5 uA
xtleg2 tleg1 IB tleg2 VSS sg13_hv_nmos w=6u l=10u ng=1
xtleg3 tleg2 IB tleg3 VSS sg13_hv_nmos w=6u l=10u ng=1
xtleg4 tleg3 IB VSS VSS sg13_hv_nmos w=6u l=10u ng=1
xtref pbias_trip pbias_trip VDD VDD sg13_hv_pmos w=8u l=2u ng=1
xthold pbias_trip VSS cap_cmim w=6u l=6u $ to VSS, so the diode pulls it up at power-up and the tails are never starved

* RAMP
* The sources run all the time and the clear switch takes their 20 uA while
* armed. Their drains then never swing, so starting the ramp does not kick pbias.
xsource1 ramp pbias VDD VDD sg13_hv_pmos w=8u l=2u ng=1 $ twice the reference, 10 uA each
xsource2 ramp pbias VDD VDD sg13_hv_pmos w=8u l=2u ng=1
xclear ramp hold_ramp VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xcap ramp VSS cap_cmim w=6.2u l=6.2u $ sets the dead time, large against the ramp's wiring
xempty_n ramp_empty ramp VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ low threshold, confirms the ramp is cleared
xempty_p ramp_empty ramp VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1

* TRIP LEVELS
* Seven full segments, a half and two quarters, 4 uA at 3.3 V. Taps at 1/32
* and 1/2 of VDD. Each tap is held by cap_cmim split to VDD and VSS in its own
* ratio, so a comparator's kick moves it by millivolts and VDD still sets it at once.
xr8 VDD tap7 VSS rppd w=0.5u l=192u
xr7 tap7 tap6 VSS rppd w=0.5u l=192u
xr6 tap6 tap5 VSS rppd w=0.5u l=192u
xr5 tap5 level3 VSS rppd w=0.5u l=192u
xr4 level3 tap3 VSS rppd w=0.5u l=192u
xr3 tap3 tap2 VSS rppd w=0.5u l=192u
xr2 tap2 tap1 VSS rppd w=0.5u l=192u
xseg_half tap1 half1 VSS rppd w=0.5u l=95.8u $ half segment
xseg_upper half1 level1 VSS rppd w=0.5u l=47.8u $ quarter segment
xseg_lower level1 VSS VSS rppd w=0.5u l=47.8u $ quarter segment
xlevel3_up level3 VDD cap_cmim w=13u l=13u
xlevel3_dn level3 VSS cap_cmim w=13u l=13u
xlevel1_up level1 VDD cap_cmim w=3.3u l=3.3u
xlevel1_dn level1 VSS cap_cmim w=18.2u l=18.2u

* TRIP COMPARATORS
xtrip1 ramp level1 trip1 tail1 tail1 pbias_trip run idle VDD VSS dacq_trip $ well on its tail, body effect would hold the pair off this low
xtrip3 ramp level3 trip3 tail3 VDD pbias_trip run idle VDD VSS dacq_trip $ well on VDD, so the tail follows the ramp without charging a well
xt3n trip3_n trip3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xt3p trip3_n trip3 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1

* MUTUAL EXCLUSION
* The last trip asks to arm and DET asks to quench, and exactly one grant is
* given. A quench also waits for ready, a cleared ramp and m2_safe, so DET still
* high at the last trip arms the channel for a moment and re-quenches it at once.
xa1 arm_claim_n trip3 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xa2 arm_claim_n quench_claim_n VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xa3 arm_claim_n trip3 a4 VSS sg13_hv_nmos w=2u l=0.45u ng=1
xa4 a4 quench_claim_n VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xq1 quench_claim_n DET VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xq2 quench_claim_n armed VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xq3 quench_claim_n arm_claim_n VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xq4 quench_claim_n DET q5 VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ DET on top, the fast path
xq5 q5 armed q6 VSS sg13_hv_nmos w=4u l=0.45u ng=1
xq6 q6 arm_claim_n VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1

* Each grant passes only once its own node lies a threshold below the other,
* so a metastable pair gives no output at all.
xfa1 arm arm_claim_n quench_claim_n VDD sg13_hv_pmos w=2u l=0.4u ng=1
xfa2 arm arm_claim_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xfq1 go quench_claim_n arm_claim_n VDD sg13_hv_pmos w=4u l=0.4u ng=1
xfq2 go quench_claim_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* ARMED
xar1 armed_n ready ar2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xar2 ar2 ramp_empty ar3 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xar3 ar3 m2_safe VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xar4 armed_n ready VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xar5 armed_n ramp_empty VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xar6 armed_n m2_safe VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xar7 armed armed_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xar8 armed armed_n VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1

* QUENCH LATCH
xl1 quench_n go l1 VDD sg13_hv_pmos w=4u l=0.4u ng=1
xl2 l1 quench VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
xl3 quench_n go VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
xl4 quench_n quench VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xl5 quench trip1 l5 VDD sg13_hv_pmos w=2u l=0.4u ng=1
xl6 l5 quench_n VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xl7 quench trip1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xl8 quench quench_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xstart_q quench VSS cap_cmim w=1.5u l=1.5u $ start in ARMED
xstart_qn quench_n VDD cap_cmim w=1.5u l=1.5u

* EARLY QUENCH STATE
* quench leads quench_n by the latch's slow pull-up, so the keeper release (QB, through
* the quench up-shifter to QP) and RCH take it through a buffer of their own.
xqb1 QB quench VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
xqb2 QB quench VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1 $ up-shifter input and its wire

* QN DRIVER
xqnn QN quench_n VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1
xqnp QN quench_n VDD VDD sg13_hv_pmos w=12u l=0.4u ng=2 $ about 45 fF of wire in the drawing and 40 fF of switch gates

* READY LATCH
xr1a ready_n arm r1b VDD sg13_hv_pmos w=2u l=0.4u ng=1
xr1b r1b ready VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xr1c ready_n arm VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xr1d ready_n ready VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xr2a ready quench r2b VDD sg13_hv_pmos w=6u l=0.4u ng=1
xr2b r2b ready_n VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1
xr2c ready quench VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
xr2d ready ready_n VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
xstart_r ready VDD cap_cmim w=1.5u l=1.5u $ start in ARMED
xstart_rn ready_n VSS cap_cmim w=1.5u l=1.5u

* RAMP START
* The ramp is released by the quench grant itself, two stages ahead of ready.
xhr1 hold_ramp go hr2 VDD sg13_hv_pmos w=1.5u l=0.4u ng=1
xhr2 hr2 ready_n VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xhr3 hold_ramp go VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xhr4 hold_ramp ready_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xrun1 run hold_ramp VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xrun2 run hold_ramp VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xrun3 idle run VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xrun4 idle run VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1

* RELEASE
* RCH falls once DET has fallen and stays low for the rest of the cycle, so a
* photon that raises DET again cannot close M2 a second time.
xdl1 det_low DET VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xdl2 det_low DET VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xrl1 released_n trip1 rl2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xrl2 rl2 det_low VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xrl3 rl2 released VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xrl4 released_n trip1 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xrl5 rl5 det_low VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ at VDD, so the det_low edge does not kick released_n
xrl6 released_n released rl5 VDD sg13_hv_pmos w=2u l=0.4u ng=1
xrl7 released released_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xrl8 released released_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

* RCH OUTPUT
* rch_ready gathers the slow conditions while the quench is held, so RCH follows
* the latch's release through two stages only. DET falling still ends RCH in one.
xen1 rch_ready_n trip1 en2 VSS sg13_hv_nmos w=2u l=0.45u ng=1
xen2 en2 released_n en3 VSS sg13_hv_nmos w=2u l=0.45u ng=1
xen3 en3 trip3_n VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xen4 rch_ready_n trip1 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xen5 rch_ready_n released_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xen6 rch_ready_n trip3_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xen7 rch_ready rch_ready_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xen8 rch_ready rch_ready_n VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1

xrc1 rch_n QB rc2 VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ the latch state, not QN, so RCH starts with QN's fall
xrc2 rc2 rch_ready rc3 VSS sg13_hv_nmos w=4u l=0.45u ng=1
xrc3 rc3 DET VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ at the bottom, so its fall cannot kick an inner node below ground
xrc4 rch_n QB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xrc5 rch_n rch_ready VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xrc6 rch_n DET VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xrcn RCH rch_n VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
xrcp RCH rch_n VDD VDD sg13_hv_pmos w=8u l=0.4u ng=1 $ about 40 fF of up-shifter input

* M2 REPLICA DELAY
* m2_safe rises once M2 has had time to open after RCH falls, so a re-quench
* finds the keepers engaged. It falls at once when RCH rises, and holds back
* only a quench, never the re-arm.
xms1 safe1 RCH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms2 safe1 RCH VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 $ slow rise
xms3 safe2 safe1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms4 safe2 safe1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xms5 m2_safe safe2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xms6 m2_safe safe2 VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 $ slow rise
xms7 m2_safe VSS cap_cmim w=1.5u l=1.5u $ holds m2_safe within the rails when safe2 rises

* PRE OUTPUT
xpr1 pre_n trip1 pr2 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
xpr2 pr2 quench_n pr3 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 $ the latch state, so PRE needs no level detector on QN
xpr3 pr3 trip3_n VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
xpr4 pre_n trip1 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xpr5 pre_n quench_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xpr6 pre_n trip3_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xpron PRE pre_n VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
xprop PRE pre_n VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2 $ drives the pre-charge inverter, about 40 fF

* DOUT LEVEL SHIFT
xdon1 dout_n QN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xdop1 dout_n QN VDDD VDDD sg13_hv_pmos w=1u l=0.4u ng=1 $ off while QN is above VDDD
xdon2 DOUT dout_n VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xdop2 DOUT dout_n VDDD VDDD sg13_hv_pmos w=4u l=0.4u ng=1 $ 20 fF load at VDDD

.ends dacq_holdoff

.subckt dacq_trip IN LEVEL TRIP TAIL WELL PBIAS RUN IDLE VDD VSS

* INPUT STAGE
* Switched at VDD, where the switch keeps its drive. A trickle keeps the tail
* a threshold above the ramp while idle, so it wakes in step with the ramp.
xenable tail_top IDLE VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
xtail1 TAIL PBIAS tail_top VDD sg13_hv_pmos w=8u l=2u ng=1
xtail2 TAIL PBIAS tail_top VDD sg13_hv_pmos w=8u l=2u ng=1
xtail3 TAIL PBIAS tail_top VDD sg13_hv_pmos w=8u l=2u ng=1
xtail4 TAIL PBIAS tail_top VDD sg13_hv_pmos w=8u l=2u ng=1
xwarm TAIL PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1 $ about 1 uA, always on
xin1 d1 IN TAIL WELL sg13_hv_pmos w=4u l=0.5u ng=1
xin2 d2 LEVEL TAIL WELL sg13_hv_pmos w=4u l=0.5u ng=1
xload1 d1 d1 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xload2 d2 d1 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xclear d2 IDLE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* GAIN STAGE
* xsnap lifts d2 once out2 starts to fall, so the trip latches.
xgain out2 d2 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 $ wide, so out2 falls as soon as d2 leaves the rail
xsource1 out2 PBIAS VDD VDD sg13_hv_pmos w=8u l=2u ng=1
xsource2 out2 PBIAS VDD VDD sg13_hv_pmos w=8u l=2u ng=1
xsnap d2 out2 VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
xpreset out2 RUN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ drops the latch at once when idle

* OUTPUT
xon TRIP out2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xop TRIP out2 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 $ trip1 fans out to eight gates across the sequencer rows
.ends dacq_trip
