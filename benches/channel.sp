DACQ channel: one photon, a photon in recharge, a photon after re-arm
.include spad.sp
.include ../cells/dacq_channel.sp

* STIMULUS
* The first photon comes once the bias has settled after the power-up. The
* second run repeats it 100 ns later to place two recovery cases in one run.
.param t_first=300n t_second=1u t_third=1u t_fourth=1u ib_on=1
.include one_channel.sp
xspad cath anode trig dacq_spad
vanode anode 0 {vq-24}
vtrig trig 0 pwl(0 0 {t_first} 0 {t_first+20p} 1 {t_first+120p} 1 {t_first+140p} 0
+ {t_second} 0 {t_second+20p} 1 {t_second+120p} 1 {t_second+140p} 0
+ {t_third} 0 {t_third+20p} 1 {t_third+120p} 1 {t_third+140p} 0
+ {t_fourth} 0 {t_fourth+20p} 1 {t_fourth+120p} 1 {t_fourth+140p} 0)

.control
set num_threads=1
save cath dout vq vdd vddd xdut.qn xdut.keep xdut.rch_b xdut.det

* ONE PHOTON
tran 0.2n 360n
meas tran vq_v find v(vq) at=290n
meas tran vdd_v find v(vdd) at=290n
meas tran vddd_v find v(vddd) at=290n

* ARMED AT THE FIRST PHOTON
* M2 open, QN low, DET low and the cathode home, without which the figures
* below mean nothing
meas tran rch_b_start find v(xdut.rch_b) at=299n
meas tran qn_start find v(xdut.qn) at=299n
meas tran det_start find v(xdut.det) at=299n
meas tran cath_start find v(cath) at=299n
let armed = (rch_b_start gt (vq_v+vdd_v)/2) * (qn_start lt vdd_v/2) * (det_start lt vdd_v/2) * (cath_start gt vq_v-0.1)

meas tran t_detect when v(cath)='vq_v-0.2' fall=1 from=299n
meas tran t_quench when v(xdut.qn)='vdd_v/2' rise=1 from=299n
meas tran t_release when v(xdut.qn)='vdd_v/2' fall=1 from=299n
meas tran t_keep_on when v(xdut.keep)='vdd_v+1.0' rise=1 from=299n
meas tran t_keep_off when v(xdut.keep)='vdd_v+1.0' fall=1 from=299n
meas tran t_m2_on when v(xdut.rch_b)='vq_v-0.6' fall=1 from=299n
meas tran t_rearm when v(xdut.rch_b)='(vq_v+vdd_v)/2' rise=1 from=299n
meas tran t_settled when v(cath)='vq_v-0.05' rise=last from=299n to=350n
meas tran cath_at_m2 find v(cath) when v(xdut.rch_b)='vq_v-0.6' fall=1 from=299n
let quench_delay_ns = (t_quench - t_detect)*1e9
let dead_time_ns = (t_rearm - t_detect)*1e9
let recharge_ns = (t_settled - t_release)*1e9
let keeper_lead_ns = (t_quench - t_keep_on)*1e9
let nonoverlap_ns = (t_m2_on - t_keep_off)*1e9
let cath_at_m2_v = cath_at_m2
let above = v(dout) gt vddd_v/2
let after = time gt 299n
let steps = (above[1,length(above)-1] - above[0,length(above)-2]) * after[1,length(after)-1]
let pulses_single = floor(mean(steps gt 0)*length(steps) + 0.5)
print armed quench_delay_ns dead_time_ns recharge_ns keeper_lead_ns nonoverlap_ns cath_at_m2_v pulses_single

* TWO RECOVERY CASES
* A photon 1.0 ns into recharge after the first event, then the same event
* again at 400 ns with a photon 0.5 ns after its re-arm.
let second_at = t_release + 1.0n
let third_at = 400n
let fourth_at = t_rearm + 100n + 0.5n
let threshold = vddd_v/2
let rearm_level = (vq_v+vdd_v)/2
set second_at = "$&second_at"
set third_at = "$&third_at"
set fourth_at = "$&fourth_at"
set threshold = "$&threshold"
set rearm_level = "$&rearm_level"
alterparam t_second = $second_at
alterparam t_third = $third_at
alterparam t_fourth = $fourth_at
reset
tran 0.2n 460n
let above = v(dout) gt $threshold
let first_case = (time gt 299n) * (time lt 399n)
let steps = (above[1,length(above)-1] - above[0,length(above)-2]) * first_case[1,length(first_case)-1]
let pulses_in_recharge = floor(mean(steps gt 0)*length(steps) + 0.5)
meas tran rch_b_end find v(xdut.rch_b) at=399n
let rearmed_after_requench = rch_b_end gt $rearm_level
let second_case = time gt 399n
let steps = (above[1,length(above)-1] - above[0,length(above)-2]) * second_case[1,length(second_case)-1]
let pulses_after_rearm = floor(mean(steps gt 0)*length(steps) + 0.5)
print pulses_in_recharge rearmed_after_requench pulses_after_rearm

.endc
.end
