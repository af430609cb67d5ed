.include spad.sp
.include ../cells/dacq_channel.sp

* STIMULUS
* The first photon comes once the bias has settled after the power-up. The
* second run repeats that event every 32 ns from 400 ns and adds a second
* photon to each, placed from the first run's waveform.
.param t_first=300n ib_on=1
.param t_early=1u t_late=1u t_trip=1u t_after=1u
.include one_channel.sp
xspad cath anode trig dacq_spad
vanode anode 0 {vq-24}
vfirst first 0 pulse(0 1 {t_first} 20p 20p 100p 100n 1)
vcases cases 0 pulse(0 1 400n 20p 20p 100p 32n 12)
vearly early 0 pwl(0 0 {t_early} 0 {t_early+20p} 1 {t_early+120p} 1 {t_early+140p} 0)
vlate late 0 pwl(0 0 {t_late} 0 {t_late+20p} 1 {t_late+120p} 1 {t_late+140p} 0)
vafter after 0 pwl(0 0 {t_after} 0 {t_after+20p} 1 {t_after+120p} 1 {t_after+140p} 0)
vtrip trip 0 pulse(0 1 {t_trip} 20p 20p 100p 32.05n 9)
btrig trig 0 v = max(max(v(first), v(cases)), max(max(v(early), v(late)), max(v(after), v(trip))))

.control
set num_threads=1
save cath xspad.junction dout vq vdd vddd xdut.qn xdut.keep xdut.rch_b xdut.det xdut.xholdoff.ready xdut.xholdoff.trip3
+ xdut.xstack.nr xdut.xstack.na xdut.xcomparator.sense xdut.xholdoff.ramp xdut.xholdoff.level1 xdut.xholdoff.level3
+ xdut.xholdoff.trip1 xdut.xholdoff.pbias

* ONE PHOTON
tran 0.2n 360n
meas tran vq_v find v(vq) at=290n
meas tran vdd_v find v(vdd) at=290n
meas tran vddd_v find v(vddd) at=290n

* ARMED AT THE FIRST PHOTON
* M2 open, QN low, DET low, the hold-off ready and the cathode home, without
* which the figures below mean nothing
meas tran rch_b_start find v(xdut.rch_b) at=299n
meas tran qn_start find v(xdut.qn) at=299n
meas tran det_start find v(xdut.det) at=299n
meas tran ready_start find v(xdut.xholdoff.ready) at=299n
meas tran cath_start find v(cath) at=299n
let armed = (rch_b_start gt (vq_v+vdd_v)/2) * (qn_start lt vdd_v/2) * (det_start lt vdd_v/2) * (ready_start gt vdd_v/2) * (cath_start gt vq_v-0.1)

meas tran t_detect when v(cath)='vq_v-0.2' fall=1 from=299n
meas tran t_det when v(xdut.det)='vdd_v/2' rise=1 from=299n
meas tran t_quench when v(xdut.qn)='vdd_v/2' rise=1 from=299n
meas tran t_release when v(xdut.qn)='vdd_v/2' fall=1 from=299n
meas tran t_trip when v(xdut.xholdoff.trip3)='vdd_v/2' rise=1 from=299n
meas tran t_trip1 when v(xdut.xholdoff.trip1)='vdd_v/2' rise=1 from=299n
meas tran t_level1 when v(xdut.xholdoff.ramp)=v(xdut.xholdoff.level1) rise=1 from=299n
meas tran t_level3 when v(xdut.xholdoff.ramp)=v(xdut.xholdoff.level3) rise=1 from=299n
meas tran t_rearm when v(xdut.xholdoff.ready)='vdd_v/2' rise=1 from=299n
meas tran t_m2_open when v(xdut.rch_b)='(vq_v+vdd_v)/2' rise=1 from=299n
meas tran t_keep_on when v(xdut.keep)='vdd_v+1.0' rise=1 from=299n
meas tran t_keep_off when v(xdut.keep)='vdd_v+1.0' fall=1 from=299n
meas tran t_m2_on when v(xdut.rch_b)='vq_v-0.6' fall=1 from=299n
meas tran t_settled when v(cath)='vq_v-0.05' rise=last from=299n to=350n
* The pad leads the SPAD junction by its 1 kOhm series resistance, so the
* recharge photons are placed by the junction, where the excess bias is read.
meas tran t_early_cath when v(xspad.junction)='vq_v-2' rise=1 from=299n
meas tran t_late_cath when v(xspad.junction)='vq_v-0.5' rise=1 from=299n
meas tran cath_at_m2 find v(cath) when v(xdut.rch_b)='vq_v-0.6' fall=1 from=299n
let t_rested = t_rearm + 5n
meas tran cath_rested find v(cath) at=t_rested
let quench_delay_ns = (t_quench - t_detect)*1e9
let dead_time_ns = (t_rearm - t_detect)*1e9
let recharge_ns = (t_settled - t_release)*1e9
let detect_to_det_ns = (t_det - t_detect)*1e9
let ramp_ns = (t_trip - t_det)*1e9
let trip_to_rearm_ns = (t_rearm - t_trip)*1e9
let m2_open_ns = (t_m2_open - t_detect)*1e9
let keeper_lead_ns = (t_quench - t_keep_on)*1e9
let nonoverlap_ns = (t_m2_on - t_keep_off)*1e9
let cath_at_m2_v = cath_at_m2
let cath_offset_mv = (cath_rested - vq_v)*1e3

* TIMER AND RECHARGE PATHS
* Each trip comparator's delay runs from the ramp crossing its own level. The
* ramp sources must not be kicked by DET, so pbias is watched for 2 ns after it.
let trip1_delay_ns = (t_trip1 - t_level1)*1e9
let trip3_delay_ns = (t_trip - t_level3)*1e9
let qn_to_m2_ns = (t_m2_on - t_release)*1e9
let m2_to_home_ns = (t_settled - t_m2_on)*1e9
let t_det_end = t_det + 2n
meas tran pbias_at_det find v(xdut.xholdoff.pbias) at=$&t_det
meas tran pbias_high max v(xdut.xholdoff.pbias) from=$&t_det to=$&t_det_end
meas tran pbias_low min v(xdut.xholdoff.pbias) from=$&t_det to=$&t_det_end
let pbias_up = pbias_high - pbias_at_det
let pbias_down = pbias_at_det - pbias_low
let pbias_kick_mv = 1e3*(pbias_up*(pbias_up ge pbias_down) + pbias_down*(pbias_down gt pbias_up))

* NO LIGHT
* Exactly one DOUT pulse in the 60 ns after the first photon
let above = v(dout) gt vddd_v/2
let window = (time gt 299n) * (time lt 359n)
let steps = (above[1,length(above)-1] - above[0,length(above)-2]) * window[1,length(window)-1]
let pulses_single = floor(mean(steps gt 0)*length(steps) + 0.5)
print armed quench_delay_ns dead_time_ns recharge_ns detect_to_det_ns ramp_ns trip_to_rearm_ns m2_open_ns
print keeper_lead_ns nonoverlap_ns cath_at_m2_v cath_offset_mv pulses_single
print trip1_delay_ns trip3_delay_ns qn_to_m2_ns m2_to_home_ns pbias_kick_mv
.endc
