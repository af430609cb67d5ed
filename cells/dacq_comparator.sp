.subckt dacq_comparator CATH VQ VDD VSS VMID IREF RCH_B QP DET_HI DET KEEP

* CLAMP AND SENSE KEEPER
* The clamp stops SENSE at VMID + |Vtp| when the cathode falls, and the keeper
* then takes it to VDD until recharge.
xclamp sense VMID CATH VQ sg13_hv_pmos w=4u l=0.4u ng=1
xksense sense KEEP VDD VSS sg13_hv_nmos w=1u l=0.45u ng=1

* REFERENCE
* 20 uA through 10 kOhm of rppd sets the threshold 200 mV under VQ. Another
* 40 uA while DET is high moves it to 600 mV, so the comparator lets go early in
* recharge with overdrive to spare, well before the hold-off timer decides.
xrref VQ ref VSS rppd w=1u l=36u
xmref0 ref_c1 IREF VSS VSS sg13_hv_nmos w=6u l=10u ng=1      $ unit mirror, 60 um2 for matching
xmref1 ref_c2 VMID ref_c1 VSS sg13_hv_nmos w=2u l=0.45u ng=1
xmref2 ref VQ ref_c2 VSS sg13_hv_nmos w=2u l=0.45u ng=1      $ second cascode, keeps the first under 4 V
xmhys0 hys IREF VSS VSS sg13_hv_nmos w=6u l=10u m=2
xmhys1 ref_c1 DET hys VSS sg13_hv_nmos w=1u l=0.45u ng=1
xcref VQ ref cap_cmim w=8u l=8u                             $ holds ref to VQ against the pair's kick

* INPUT PAIR
xmin1 d1 sense tail VSS sg13_hv_nmos w=16u l=0.45u ng=4       $ wide, so 200 mV steers nearly all the tail at rest
xmin2 d2 ref tail VSS sg13_hv_nmos w=16u l=0.45u ng=4
xmload1 d1 d1 VQ VQ sg13_hv_pmos w=4u l=0.4u ng=1
xmload2 d2 d2 VQ VQ sg13_hv_pmos w=4u l=0.4u ng=1

* The tail returns its current into VDD instead of VSS, which halves its power.
* Its gate comes from a 2.5 uA diode at VDD, fed from VQ by a PMOS copy of an
* eighth of an IREF unit.
xmtbias0 tbias_c IREF VSS VSS sg13_hv_nmos w=0.75u l=10u ng=1
xmtbias1 tbias_p VMID tbias_c VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmtbias2 tbias_p tbias_p VQ VQ sg13_hv_pmos w=1u l=2u ng=1
xmtbias3 tbias_n tbias_p VQ VQ sg13_hv_pmos w=1u l=2u ng=1
xmtbias4 tbias_n tbias_n VDD VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
xctbias VQ tbias_n cap_cmim w=4u l=4u                        $ to VQ, so the VQ ramp lifts the tail gate at power-up
xmtail tail tbias_n VDD VSS sg13_hv_nmos w=24u l=0.5u ng=4     $ about 85 uA

* OUTPUT STAGE
* Diode loads leave the pair unbalanced at rest, about 85 % of the tail on the
* sense side, so the copy that pulls out2 down idles at a few microamps and
* takes the whole tail on a detection. Both copies are twice the load, so out2
* trips with the pair balanced.
xmcopy1 out2 d1 VQ VQ sg13_hv_pmos w=8u l=0.4u ng=2
xmcopy2 n3 d2 VQ VQ sg13_hv_pmos w=8u l=0.4u ng=2
xmdiode n3 n3 VDD VSS sg13_hv_nmos w=2u l=0.45u ng=1
xmsink out2 n3 VDD VSS sg13_hv_nmos w=2u l=0.45u ng=1

* SCHMITT TRIGGER
* An inverter that trips high, so out2 need only fall about 1 V. The feedback
* PMOS adds a few microamps of pull-up on out2 while the output is low and
* drops it once the output rises, which gives the hysteresis.
xs1 schmitt out2 VQ VQ sg13_hv_pmos w=4u l=0.4u ng=1
xs2 schmitt out2 VDD VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 $ weak for the high trip, strong enough for a prompt release
xs3 out2 schmitt VQ VQ sg13_hv_pmos w=0.3u l=4u ng=1

* OUTPUT BUFFER
xb1 schmitt_b schmitt VQ VQ sg13_hv_pmos w=3u l=0.4u ng=1
xb2 schmitt_b schmitt VDD VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ pulls xb3 on at a detection
xb3 DET_HI schmitt_b VQ VQ sg13_hv_pmos w=24u l=0.4u ng=4 $ about 30 fF of wire to the down-shifter in the drawing
xb4 DET_HI schmitt_b VDD VSS sg13_hv_nmos w=8u l=0.45u ng=2

* KEEPER ENABLE
* KEEP follows DET_HI at once and QP after it. The latch post_quench is set by
* QP and cleared in recharge or once DET_HI falls, so the keepers release when
* QP falls although DET_HI is still high, and the pre-charge runs with the inner
* nodes free.
xrb1 in_recharge RCH_B VQ VQ sg13_hv_pmos w=4u l=0.4u ng=1   $ strong pull-up, trips early as RCH_B falls
xrb2 in_recharge RCH_B VDD VSS sg13_hv_nmos w=1u l=0.9u ng=1
xdn1 det_hi_n DET_HI VQ VQ sg13_hv_pmos w=1u l=0.4u ng=1
xdn2 det_hi_n DET_HI VDD VSS sg13_hv_nmos w=1u l=0.45u ng=1

xph1 post_quench_p1 in_recharge VQ VQ sg13_hv_pmos w=2u l=0.4u ng=1
xph2 post_quench_p2 det_hi_n post_quench_p1 VQ sg13_hv_pmos w=2u l=0.4u ng=1
xph3 post_quench post_quench_b post_quench_p2 VQ sg13_hv_pmos w=2u l=0.4u ng=1
xph4 post_quench in_recharge VDD VSS sg13_hv_nmos w=1u l=0.45u ng=1
xph5 post_quench det_hi_n VDD VSS sg13_hv_nmos w=1u l=0.45u ng=1
xph6 post_quench post_quench_b VDD VSS sg13_hv_nmos w=1u l=0.45u ng=1
xph7 post_quench_b_p QP VQ VQ sg13_hv_pmos w=2u l=0.4u ng=1
xph8 post_quench_b post_quench post_quench_b_p VQ sg13_hv_pmos w=2u l=0.4u ng=1
xph9 post_quench_b QP VDD VSS sg13_hv_nmos w=1u l=0.45u ng=1
xph10 post_quench_b post_quench VDD VSS sg13_hv_nmos w=1u l=0.45u ng=1

* STACK KEEPERS
* An inner node of a PMOS stack is taken to VDD whenever a device between it and
* VQ is off, and aoi_m to VDD while xao2 is off, so none of them floats out of
* the upper domain. None of them ever drives its gate's output the wrong way.
xhn1 post_quench_p1 in_recharge VDD VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xhn2 post_quench_p2 det_hi_n VDD VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xhn3 post_quench_b_p QP VDD VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xhn4 aoi_m det_hi_n VDD VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xhn5 aoi_p QP VDD VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xhn6 keep_p in_recharge VDD VSS sg13_hv_nmos w=0.3u l=0.45u ng=1

* hold_b = not (QP or (DET_HI and post_quench_b))
xao1 hold_b QP VDD VSS sg13_hv_nmos w=2u l=0.45u ng=1
xao2 hold_b DET_HI aoi_m VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ small, its gate edge lifts hold_b over VQ
xao3 aoi_m post_quench_b VDD VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ holds hold_b at VDD when KEEP falls by in_recharge
xao4 aoi_p QP VQ VQ sg13_hv_pmos w=4u l=0.4u ng=1
xao5 hold_b DET_HI aoi_p VQ sg13_hv_pmos w=4u l=0.4u ng=1
xao6 hold_b post_quench_b aoi_p VQ sg13_hv_pmos w=4u l=0.4u ng=1

* KEEP = not (in_recharge or hold_b)
xk1 keep_p in_recharge VQ VQ sg13_hv_pmos w=6u l=0.4u ng=1
xk2 KEEP hold_b keep_p VQ sg13_hv_pmos w=6u l=0.4u ng=1
xk3 KEEP in_recharge VDD VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ slow, the release comes through hold_b, and a fast edge here kicks hold_b under VDD
xk4 KEEP hold_b VDD VSS sg13_hv_nmos w=2u l=0.45u ng=1
.ends
