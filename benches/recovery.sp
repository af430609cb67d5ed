DACQ channel recovery: photons during recovery placed from the waveform of one event
.include channel_event.sp

.control
* RECOVERY CASES
* Each case repeats the first event 32 ns apart, and its second photon is
* placed from the first run: the junction rising through VQ - 2 V and VQ - 0.5 V,
* DET rising at the last trip in 50 ps steps over +-0.2 ns, and 0.5 ns after re-arm.
let early_at = 400n + t_early_cath - 300n
let late_at = 432n + t_late_cath - 300n
let after_at = 464n + t_rearm - 300n + 0.5n
let trip_at = 496n + t_trip - t_det - 0.2n
let half_vdd = vdd_v/2
let half_vddd = vddd_v/2
let m2_level = vq_v - 0.6
let keep_level = vdd_v + 1.0
let rch_b_low = vdd_v + (vq_v - vdd_v)/4
let rch_b_high = vdd_v + 3*(vq_v - vdd_v)/4
set early_at = "$&early_at"
set late_at = "$&late_at"
set after_at = "$&after_at"
set trip_at = "$&trip_at"
set half_vdd = "$&half_vdd"
set half_vddd = "$&half_vddd"
set m2_level = "$&m2_level"
set keep_level = "$&keep_level"
set rch_b_low = "$&rch_b_low"
set rch_b_high = "$&rch_b_high"
set vdd_s = "$&vdd_v"
set vq_s = "$&vq_v"
alterparam t_early = $early_at
alterparam t_late = $late_at
alterparam t_after = $after_at
alterparam t_trip = $trip_at
reset
tran 0.2n 784n 380n

* PULSES, RE-ARM AND RUNTS
* Each case owns 32 ns from its first photon. A runt on QN or RCH_B crosses
* its quarter level without its three-quarter level, so the counts differ.
let later = time[1,length(time)-1]
let dout_on = v(dout) gt $half_vddd
let dout_up = (dout_on[1,length(dout_on)-1] - dout_on[0,length(dout_on)-2]) gt 0
let qn_quarter = v(xdut.qn) gt $vdd_s/4
let qn_three = v(xdut.qn) gt 3*$vdd_s/4
let qn_up_quarter = (qn_quarter[1,length(qn_quarter)-1] - qn_quarter[0,length(qn_quarter)-2]) gt 0
let qn_up_three = (qn_three[1,length(qn_three)-1] - qn_three[0,length(qn_three)-2]) gt 0
let rb_quarter = v(xdut.rch_b) gt $rch_b_low
let rb_three = v(xdut.rch_b) gt $rch_b_high
let rb_up_quarter = (rb_quarter[1,length(rb_quarter)-1] - rb_quarter[0,length(rb_quarter)-2]) gt 0
let rb_up_three = (rb_three[1,length(rb_three)-1] - rb_three[0,length(rb_three)-2]) gt 0
let inside = (later gt 399n) * (later lt 431n)
let pulses_early = floor(mean(dout_up * inside)*length(inside) + 0.5)
let runts_early = abs(floor(mean(qn_up_quarter * inside)*length(inside) + 0.5) - floor(mean(qn_up_three * inside)*length(inside) + 0.5)) + abs(floor(mean(rb_up_quarter * inside)*length(inside) + 0.5) - floor(mean(rb_up_three * inside)*length(inside) + 0.5))
meas tran ready_early find v(xdut.xholdoff.ready) at=430n
meas tran qn_early find v(xdut.qn) at=430n
meas tran rch_b_early find v(xdut.rch_b) at=430n
let rearmed_early = (ready_early gt $vdd_s/2) * (qn_early lt $vdd_s/2) * (rch_b_early gt ($vq_s+$vdd_s)/2)
let inside = (later gt 431n) * (later lt 463n)
let pulses_late = floor(mean(dout_up * inside)*length(inside) + 0.5)
let runts_late = abs(floor(mean(qn_up_quarter * inside)*length(inside) + 0.5) - floor(mean(qn_up_three * inside)*length(inside) + 0.5)) + abs(floor(mean(rb_up_quarter * inside)*length(inside) + 0.5) - floor(mean(rb_up_three * inside)*length(inside) + 0.5))
meas tran ready_late find v(xdut.xholdoff.ready) at=462n
meas tran qn_late find v(xdut.qn) at=462n
meas tran rch_b_late find v(xdut.rch_b) at=462n
let rearmed_late = (ready_late gt $vdd_s/2) * (qn_late lt $vdd_s/2) * (rch_b_late gt ($vq_s+$vdd_s)/2)
let inside = (later gt 463n) * (later lt 495n)
let pulses_after = floor(mean(dout_up * inside)*length(inside) + 0.5)
let runts_after = abs(floor(mean(qn_up_quarter * inside)*length(inside) + 0.5) - floor(mean(qn_up_three * inside)*length(inside) + 0.5)) + abs(floor(mean(rb_up_quarter * inside)*length(inside) + 0.5) - floor(mean(rb_up_three * inside)*length(inside) + 0.5))
meas tran ready_after find v(xdut.xholdoff.ready) at=494n
meas tran qn_after find v(xdut.qn) at=494n
meas tran rch_b_after find v(xdut.rch_b) at=494n
let rearmed_after = (ready_after gt $vdd_s/2) * (qn_after lt $vdd_s/2) * (rch_b_after gt ($vq_s+$vdd_s)/2)
let inside = (later gt 495n) * (later lt 527n)
let pulses_trip0 = floor(mean(dout_up * inside)*length(inside) + 0.5)
let runts_trip0 = abs(floor(mean(qn_up_quarter * inside)*length(inside) + 0.5) - floor(mean(qn_up_three * inside)*length(inside) + 0.5)) + abs(floor(mean(rb_up_quarter * inside)*length(inside) + 0.5) - floor(mean(rb_up_three * inside)*length(inside) + 0.5))
meas tran ready_trip0 find v(xdut.xholdoff.ready) at=526n
meas tran qn_trip0 find v(xdut.qn) at=526n
meas tran rch_b_trip0 find v(xdut.rch_b) at=526n
let rearmed_trip0 = (ready_trip0 gt $vdd_s/2) * (qn_trip0 lt $vdd_s/2) * (rch_b_trip0 gt ($vq_s+$vdd_s)/2)
let inside = (later gt 527n) * (later lt 559n)
let pulses_trip1 = floor(mean(dout_up * inside)*length(inside) + 0.5)
let runts_trip1 = abs(floor(mean(qn_up_quarter * inside)*length(inside) + 0.5) - floor(mean(qn_up_three * inside)*length(inside) + 0.5)) + abs(floor(mean(rb_up_quarter * inside)*length(inside) + 0.5) - floor(mean(rb_up_three * inside)*length(inside) + 0.5))
meas tran ready_trip1 find v(xdut.xholdoff.ready) at=558n
meas tran qn_trip1 find v(xdut.qn) at=558n
meas tran rch_b_trip1 find v(xdut.rch_b) at=558n
let rearmed_trip1 = (ready_trip1 gt $vdd_s/2) * (qn_trip1 lt $vdd_s/2) * (rch_b_trip1 gt ($vq_s+$vdd_s)/2)
let inside = (later gt 559n) * (later lt 591n)
let pulses_trip2 = floor(mean(dout_up * inside)*length(inside) + 0.5)
let runts_trip2 = abs(floor(mean(qn_up_quarter * inside)*length(inside) + 0.5) - floor(mean(qn_up_three * inside)*length(inside) + 0.5)) + abs(floor(mean(rb_up_quarter * inside)*length(inside) + 0.5) - floor(mean(rb_up_three * inside)*length(inside) + 0.5))
meas tran ready_trip2 find v(xdut.xholdoff.ready) at=590n
meas tran qn_trip2 find v(xdut.qn) at=590n
meas tran rch_b_trip2 find v(xdut.rch_b) at=590n
let rearmed_trip2 = (ready_trip2 gt $vdd_s/2) * (qn_trip2 lt $vdd_s/2) * (rch_b_trip2 gt ($vq_s+$vdd_s)/2)
let inside = (later gt 591n) * (later lt 623n)
let pulses_trip3 = floor(mean(dout_up * inside)*length(inside) + 0.5)
let runts_trip3 = abs(floor(mean(qn_up_quarter * inside)*length(inside) + 0.5) - floor(mean(qn_up_three * inside)*length(inside) + 0.5)) + abs(floor(mean(rb_up_quarter * inside)*length(inside) + 0.5) - floor(mean(rb_up_three * inside)*length(inside) + 0.5))
meas tran ready_trip3 find v(xdut.xholdoff.ready) at=622n
meas tran qn_trip3 find v(xdut.qn) at=622n
meas tran rch_b_trip3 find v(xdut.rch_b) at=622n
let rearmed_trip3 = (ready_trip3 gt $vdd_s/2) * (qn_trip3 lt $vdd_s/2) * (rch_b_trip3 gt ($vq_s+$vdd_s)/2)
let inside = (later gt 623n) * (later lt 655n)
let pulses_trip4 = floor(mean(dout_up * inside)*length(inside) + 0.5)
let runts_trip4 = abs(floor(mean(qn_up_quarter * inside)*length(inside) + 0.5) - floor(mean(qn_up_three * inside)*length(inside) + 0.5)) + abs(floor(mean(rb_up_quarter * inside)*length(inside) + 0.5) - floor(mean(rb_up_three * inside)*length(inside) + 0.5))
meas tran ready_trip4 find v(xdut.xholdoff.ready) at=654n
meas tran qn_trip4 find v(xdut.qn) at=654n
meas tran rch_b_trip4 find v(xdut.rch_b) at=654n
let rearmed_trip4 = (ready_trip4 gt $vdd_s/2) * (qn_trip4 lt $vdd_s/2) * (rch_b_trip4 gt ($vq_s+$vdd_s)/2)
let inside = (later gt 655n) * (later lt 687n)
let pulses_trip5 = floor(mean(dout_up * inside)*length(inside) + 0.5)
let runts_trip5 = abs(floor(mean(qn_up_quarter * inside)*length(inside) + 0.5) - floor(mean(qn_up_three * inside)*length(inside) + 0.5)) + abs(floor(mean(rb_up_quarter * inside)*length(inside) + 0.5) - floor(mean(rb_up_three * inside)*length(inside) + 0.5))
meas tran ready_trip5 find v(xdut.xholdoff.ready) at=686n
meas tran qn_trip5 find v(xdut.qn) at=686n
meas tran rch_b_trip5 find v(xdut.rch_b) at=686n
let rearmed_trip5 = (ready_trip5 gt $vdd_s/2) * (qn_trip5 lt $vdd_s/2) * (rch_b_trip5 gt ($vq_s+$vdd_s)/2)
let inside = (later gt 687n) * (later lt 719n)
let pulses_trip6 = floor(mean(dout_up * inside)*length(inside) + 0.5)
let runts_trip6 = abs(floor(mean(qn_up_quarter * inside)*length(inside) + 0.5) - floor(mean(qn_up_three * inside)*length(inside) + 0.5)) + abs(floor(mean(rb_up_quarter * inside)*length(inside) + 0.5) - floor(mean(rb_up_three * inside)*length(inside) + 0.5))
meas tran ready_trip6 find v(xdut.xholdoff.ready) at=718n
meas tran qn_trip6 find v(xdut.qn) at=718n
meas tran rch_b_trip6 find v(xdut.rch_b) at=718n
let rearmed_trip6 = (ready_trip6 gt $vdd_s/2) * (qn_trip6 lt $vdd_s/2) * (rch_b_trip6 gt ($vq_s+$vdd_s)/2)
let inside = (later gt 719n) * (later lt 751n)
let pulses_trip7 = floor(mean(dout_up * inside)*length(inside) + 0.5)
let runts_trip7 = abs(floor(mean(qn_up_quarter * inside)*length(inside) + 0.5) - floor(mean(qn_up_three * inside)*length(inside) + 0.5)) + abs(floor(mean(rb_up_quarter * inside)*length(inside) + 0.5) - floor(mean(rb_up_three * inside)*length(inside) + 0.5))
meas tran ready_trip7 find v(xdut.xholdoff.ready) at=750n
meas tran qn_trip7 find v(xdut.qn) at=750n
meas tran rch_b_trip7 find v(xdut.rch_b) at=750n
let rearmed_trip7 = (ready_trip7 gt $vdd_s/2) * (qn_trip7 lt $vdd_s/2) * (rch_b_trip7 gt ($vq_s+$vdd_s)/2)
let inside = (later gt 751n) * (later lt 783n)
let pulses_trip8 = floor(mean(dout_up * inside)*length(inside) + 0.5)
let runts_trip8 = abs(floor(mean(qn_up_quarter * inside)*length(inside) + 0.5) - floor(mean(qn_up_three * inside)*length(inside) + 0.5)) + abs(floor(mean(rb_up_quarter * inside)*length(inside) + 0.5) - floor(mean(rb_up_three * inside)*length(inside) + 0.5))
meas tran ready_trip8 find v(xdut.xholdoff.ready) at=782n
meas tran qn_trip8 find v(xdut.qn) at=782n
meas tran rch_b_trip8 find v(xdut.rch_b) at=782n
let rearmed_trip8 = (ready_trip8 gt $vdd_s/2) * (qn_trip8 lt $vdd_s/2) * (rch_b_trip8 gt ($vq_s+$vdd_s)/2)
let pulses_after_rearm = pulses_after
let rearmed_after_rearm = rearmed_after
let trip_pulses = vector(9)
compose trip_pulse_list values $&pulses_trip0 $&pulses_trip1 $&pulses_trip2 $&pulses_trip3 $&pulses_trip4 $&pulses_trip5 $&pulses_trip6 $&pulses_trip7 $&pulses_trip8
compose trip_rearm_list values $&rearmed_trip0 $&rearmed_trip1 $&rearmed_trip2 $&rearmed_trip3 $&rearmed_trip4 $&rearmed_trip5 $&rearmed_trip6 $&rearmed_trip7 $&rearmed_trip8
compose trip_runt_list values $&runts_trip0 $&runts_trip1 $&runts_trip2 $&runts_trip3 $&runts_trip4 $&runts_trip5 $&runts_trip6 $&runts_trip7 $&runts_trip8
let pulses_at_trip_min = vecmin(trip_pulse_list)
let pulses_at_trip_max = vecmax(trip_pulse_list)
let rearmed_at_trip = vecmin(trip_rearm_list)
let runts_at_trip = vecmax(trip_runt_list)
print pulses_early rearmed_early pulses_late rearmed_late pulses_after_rearm rearmed_after_rearm
print pulses_at_trip_min pulses_at_trip_max rearmed_at_trip runts_at_trip

* RE-QUENCH FROM RECHARGE
* Break before make: M2 off (RCH_B above VQ - 0.6 V), then the keepers on (KEEP
* above VDD + 1.0 V), then QN at VDD/2. Each edge is the last before the
* re-quench. A measure that fails keeps its start value of zero, and the
* margins of that case are then printed as -1 ns, so the rows fail.
let early_qn = 0
let early_keep = 0
let early_m2 = 0
meas tran early_qn when v(xdut.qn)=$half_vdd rise=1 from=$early_at to=431n
set early_qn_at = "$&early_qn"
meas tran early_keep when v(xdut.keep)=$keep_level rise=last from=400n to=$early_qn_at
set early_keep_at = "$&early_keep"
meas tran early_m2 when v(xdut.rch_b)=$m2_level rise=last from=400n to=$early_keep_at
let early_found = (early_qn gt 0) * (early_keep gt 0) * (early_m2 gt 0)
let early_m2_off_ns = early_found*(early_keep - early_m2)*1e9 - (1 - early_found)
let early_keeper_on_ns = early_found*(early_qn - early_keep)*1e9 - (1 - early_found)
let early_qn_on_ns = early_found*(early_qn - early_m2)*1e9 - (1 - early_found)
let late_qn = 0
let late_keep = 0
let late_m2 = 0
meas tran late_qn when v(xdut.qn)=$half_vdd rise=1 from=$late_at to=463n
set late_qn_at = "$&late_qn"
meas tran late_keep when v(xdut.keep)=$keep_level rise=last from=432n to=$late_qn_at
set late_keep_at = "$&late_keep"
meas tran late_m2 when v(xdut.rch_b)=$m2_level rise=last from=432n to=$late_keep_at
let late_found = (late_qn gt 0) * (late_keep gt 0) * (late_m2 gt 0)
let late_m2_off_ns = late_found*(late_keep - late_m2)*1e9 - (1 - late_found)
let late_keeper_on_ns = late_found*(late_qn - late_keep)*1e9 - (1 - late_found)
let late_qn_on_ns = late_found*(late_qn - late_m2)*1e9 - (1 - late_found)
print early_m2_off_ns early_keeper_on_ns early_qn_on_ns late_m2_off_ns late_keeper_on_ns late_qn_on_ns

* CASCODE STRESS IN THE RECHARGE CASES
let m3r_vds = abs(v(xdut.xstack.nr) - v(cath))
let m3a_vds = abs(v(xdut.xstack.na) - v(cath))
let clamp_vds = abs(v(cath) - v(xdut.xcomparator.sense))
meas tran early_m3r_vds max m3r_vds from=400n to=431n
meas tran early_m3a_vds max m3a_vds from=400n to=431n
meas tran early_clamp_vds max clamp_vds from=400n to=431n
meas tran late_m3r_vds max m3r_vds from=432n to=463n
meas tran late_m3a_vds max m3a_vds from=432n to=463n
meas tran late_clamp_vds max clamp_vds from=432n to=463n
print early_m3r_vds early_m3a_vds early_clamp_vds late_m3r_vds late_m3a_vds late_clamp_vds

.endc
.end
