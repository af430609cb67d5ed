dacq_holdoff block testbench

* SUPPLIES
* The cell comes up from 0 V. The bias settles within about 600 ns of the ramp.
vdd vdd 0 pwl(0 0 10n {vdd})
vddd vddd 0 pwl(0 0 10n {vddd})
ibias vdd ib pwl(0 0 10n 20u)

* STIMULUS
* Case 1 at 800 ns, a normal event: DET falls 6.5 ns after it rises, before the last trip.
* Case 2 at 900 ns, DET held for 14.5 ns, through the last trip, so the cell
* re-quenches. From 1000 ns, eight events at 20 Mcounts/s for the current.
vstim stim 0 pwl(0 0
+ 800n 0 800.1n {vdd} 806.5n {vdd} 806.6n 0
+ 900n 0 900.1n {vdd} 914.5n {vdd} 914.6n 0
+ 1000n 0 1000.1n {vdd} 1006.5n {vdd} 1006.6n 0
+ 1050n 0 1050.1n {vdd} 1056.5n {vdd} 1056.6n 0
+ 1100n 0 1100.1n {vdd} 1106.5n {vdd} 1106.6n 0
+ 1150n 0 1150.1n {vdd} 1156.5n {vdd} 1156.6n 0
+ 1200n 0 1200.1n {vdd} 1206.5n {vdd} 1206.6n 0
+ 1250n 0 1250.1n {vdd} 1256.5n {vdd} 1256.6n 0
+ 1300n 0 1300.1n {vdd} 1306.5n {vdd} 1306.6n 0
+ 1350n 0 1350.1n {vdd} 1356.5n {vdd} 1356.6n 0)
rstim stim det 1k

* CELL AND LOADS
xdut det ib vdd 0 vddd qn qb pre rch dout dacq_holdoff
cqn qn 0 80f
cpre pre 0 40f
crch rch 0 40f
cdout dout 0 20f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(det) v(qn) v(pre) v(rch) v(dout) v(vdd) v(vddd) v(ib) i(vdd) i(vddd)
+ v(xdut.ramp) v(xdut.trip1) v(xdut.trip3) v(xdut.ready) v(xdut.level1) v(xdut.level3)
tran 5p 1400n 0 50p
let half = 0.5*vecmax(v(vdd))

* CASE 1
meas tran det_rise when v(det)=$&half rise=1 td=799n
meas tran qn_rise when v(qn)=$&half rise=1 td=799n
meas tran qn_fall when v(qn)=$&half fall=1 td=799n
meas tran pre_rise when v(pre)=$&half rise=1 td=799n
meas tran rch_rise when v(rch)=$&half rise=1 td=799n
meas tran rch_fall when v(rch)=$&half fall=1 td=799n
meas tran trip3_rise when v(xdut.trip3)=$&half rise=1 td=799n
meas tran ready_rise when v(xdut.ready)=$&half rise=1 td=799n
meas tran ramp_start when v(xdut.ramp)=0.1 rise=1 td=799n
meas tran ramp_mid when v(xdut.ramp)=1.0 rise=1 td=799n
meas tran level1_v find v(xdut.level1) at=799n
meas tran level3_v find v(xdut.level3) at=799n
let qn_delay_ns = (qn_rise - det_rise)*1e9
let quench_ns = (qn_fall - qn_rise)*1e9
let pre_gap_ns = (pre_rise - qn_fall)*1e9
let rch_gap_ns = (rch_rise - qn_fall)*1e9
let release_ns = (rch_fall - 806.55n)*1e9
let ramp_ns = (trip3_rise - det_rise)*1e9
let rearm_ns = (ready_rise - trip3_rise)*1e9
let ramp_v_per_ns = 0.9/(ramp_mid - ramp_start)/1e9
let level1_ratio = level1_v/(2*half)
let level3_ratio = level3_v/(2*half)

* CASE 2
meas tran rch2_fall when v(rch)=$&half fall=1 td=899n
meas tran qn2_requench when v(qn)=$&half rise=2 td=899n
meas tran dout2_fall when v(dout)='vecmax(v(vddd))/2' fall=1 td=899n
meas tran dout2_rise when v(dout)='vecmax(v(vddd))/2' rise=2 td=899n
let requench_gap_ns = (qn2_requench - rch2_fall)*1e9
let dout_low_ns = (dout2_rise - dout2_fall)*1e9

* CURRENT
meas tran idle_a avg i(vdd) from=700n to=790n
meas tran supply_a avg i(vdd) from=1000n to=1400n
let idle_ua = (-idle_a - 20u)*1e6
let busy_ua = (-supply_a - 20u)*1e6

print qn_delay_ns quench_ns pre_gap_ns rch_gap_ns release_ns ramp_ns rearm_ns ramp_v_per_ns
print level1_ratio level3_ratio requench_gap_ns dout_low_ns idle_ua busy_ua
quit
.endc
.end
