DACQ channel: one photon, a photon in recharge, a photon after re-arm
.include spad.sp
.include ../cells/dacq_channel.sp

* STIMULUS
.param t_first=20n t_second=1u ib_on=1
* One channel with its bias, SPAD and trigger, shared with the no-bias bench
.include one_channel.sp

.control
set num_threads=1

* ONE PHOTON
tran 0.2n 60n
meas tran vq_v find v(vq) at=15n
meas tran vdd_v find v(vdd) at=15n
meas tran vddd_v find v(vddd) at=15n
meas tran t_detect when v(cath)='vq_v-0.2' fall=1 from=19n
meas tran t_quench when v(xdut.qn)='vdd_v/2' rise=1 from=19n
meas tran t_release when v(xdut.qn)='vdd_v/2' fall=1 from=19n
meas tran t_keep_on when v(xdut.keep)='vdd_v+1.0' rise=1 from=19n
meas tran t_keep_off when v(xdut.keep)='vdd_v+1.0' fall=1 from=19n
meas tran t_m2_on when v(xdut.rch_b)='vq_v-0.6' fall=1 from=19n
meas tran t_rearm when v(xdut.rch_b)='(vq_v+vdd_v)/2' rise=1 from=19n
meas tran t_settled when v(cath)='vq_v-0.05' rise=last from=19n to=50n
meas tran cath_at_m2 find v(cath) when v(xdut.rch_b)='vq_v-0.6' fall=1 from=19n
let quench_delay_ns = (t_quench - t_detect)*1e9
let dead_time_ns = (t_rearm - t_detect)*1e9
let recharge_ns = (t_settled - t_release)*1e9
let keeper_lead_ns = (t_quench - t_keep_on)*1e9
let nonoverlap_ns = (t_m2_on - t_keep_off)*1e9
let cath_at_m2_v = cath_at_m2
let above = v(dout) gt vddd_v/2
let after = time gt 10n
let steps = (above[1,length(above)-1] - above[0,length(above)-2]) * after[1,length(after)-1]
let pulses_single = mean(steps gt 0)*length(steps)
print quench_delay_ns dead_time_ns recharge_ns keeper_lead_ns nonoverlap_ns cath_at_m2_v pulses_single
let second_at = t_release + 1.0n
let third_at = t_rearm + 0.5n
let threshold = vddd_v/2
let rearm_level = (vq_v+vdd_v)/2
let qn_high = 0.8*vdd_v
set second_at = "$&second_at"
set third_at = "$&third_at"
set threshold = "$&threshold"
set rearm_level = "$&rearm_level"
set qn_high = "$&qn_high"

* PHOTON 1.0 NS INTO RECHARGE
alterparam t_second = $second_at
reset
tran 0.2n 60n
let above = v(dout) gt $threshold
let after = time gt 10n
let steps = (above[1,length(above)-1] - above[0,length(above)-2]) * after[1,length(after)-1]
let pulses_in_recharge = mean(steps gt 0)*length(steps)
meas tran rch_b_end find v(xdut.rch_b) at=59n
let rearmed_after_requench = rch_b_end gt $rearm_level
print pulses_in_recharge rearmed_after_requench

* PHOTON 0.5 NS AFTER RE-ARM
alterparam t_second = $third_at
reset
tran 0.2n 50n
let above = v(dout) gt $threshold
let after = time gt 10n
let steps = (above[1,length(above)-1] - above[0,length(above)-2]) * after[1,length(after)-1]
let pulses_after_rearm = mean(steps gt 0)*length(steps)
print pulses_after_rearm

.endc
.end
