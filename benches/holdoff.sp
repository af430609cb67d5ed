dacq_holdoff block testbench

* SUPPLIES
* Every cell comes up from 0 V, so each latch starts from a solved state.
* The bias settles within about 600 ns of the ramp.
vdd vdd 0 pwl(0 0 10n {vdd})
vddd vddd 0 pwl(0 0 10n {vddd})
vdd2 vdd2 0 pwl(0 0 10n {vdd})
vddd2 vddd2 0 pwl(0 0 10n {vddd})
ibias vdd ib pwl(0 0 10n 20u)
ibias2 vdd2 ib_high pwl(0 0 10n 20u)

* STIMULUS
* Case 1 at 800 ns, a normal event. Case 2 at 900 ns, DET held through T3.
* Case 3 at 1000 ns, DET falls and rises again within the recharge.
* From 1100 ns, eight events at 20 Mcounts/s for the power figure.
* DET stays high 6.5 ns, so it falls within the recharge at every corner.
* In cases 2 and 3 it falls 14.5 ns after the first rise, which lies after
* the re-quench and before the second T3 at every corner.
vstim stim 0 pwl(0 0
+ 800n 0 800.1n {vdd} 806.5n {vdd} 806.6n 0
+ 900n 0 900.1n {vdd} 914.5n {vdd} 914.6n 0
+ 1000n 0 1000.1n {vdd} 1006.5n {vdd} 1006.6n 0 1007n 0 1007.1n {vdd} 1014.5n {vdd} 1014.6n 0
+ 1100n 0 1100.1n {vdd} 1106.5n {vdd} 1106.6n 0
+ 1150n 0 1150.1n {vdd} 1156.5n {vdd} 1156.6n 0
+ 1200n 0 1200.1n {vdd} 1206.5n {vdd} 1206.6n 0
+ 1250n 0 1250.1n {vdd} 1256.5n {vdd} 1256.6n 0
+ 1300n 0 1300.1n {vdd} 1306.5n {vdd} 1306.6n 0
+ 1350n 0 1350.1n {vdd} 1356.5n {vdd} 1356.6n 0
+ 1400n 0 1400.1n {vdd} 1406.5n {vdd} 1406.6n 0
+ 1450n 0 1450.1n {vdd} 1456.5n {vdd} 1456.6n 0)
rstim stim det_sense 1k
vsense det_sense det 0

* DET high from power-up until 500 ns.
vhigh high 0 pwl(0 0 10n {vdd} 500n {vdd} 500.1n 0)
rhigh high det_high 1k

* Bias pin left open, one event at 800 ns.
vopen open 0 pwl(0 0 800n 0 800.1n {vdd} 806.5n {vdd} 806.6n 0)
ropen open det_open 1k

* CELLS
xdut det ib vdd 0 vddd qn pre rch dout dacq_holdoff
cqn qn 0 80f
cpre pre 0 20f
crch rch 0 20f
cdout dout 0 20f

xhigh det_high ib_high vdd2 0 vddd2 qn_high pre_high rch_high dout_high dacq_holdoff
cqnh qn_high 0 80f
cpreh pre_high 0 20f
crchh rch_high 0 20f
cdouth dout_high 0 20f

xopen det_open ib_open vdd2 0 vddd2 qn_open pre_open rch_open dout_open dacq_holdoff
cqno qn_open 0 80f
cpreo pre_open 0 20f
crcho rch_open 0 20f
cdouto dout_open 0 20f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(det) v(qn) v(pre) v(rch) v(dout) v(vdd) v(vddd) v(ib) v(xdut.ramp1) v(xdut.ramp3) v(xdut.trip3_n)
+ i(vdd) i(vddd) i(vsense) v(qn_high) v(pre_high) v(rch_high) v(qn_open)
tran 5p 1500n 0 50p
let half = 0.5*vecmax(v(vdd))
let logic_half = 0.5*vecmax(v(vddd))

* CASE 1
meas tran det_rise when v(det)=$&half rise=1 td=799n
meas tran qn_rise when v(qn)=$&half rise=1 td=799n
meas tran qn_fall when v(qn)=$&half fall=1 td=799n
meas tran pre_rise when v(pre)=$&half rise=1 td=799n
meas tran pre_fall when v(pre)=$&half fall=1 td=799n
meas tran rch_rise when v(rch)=$&half rise=1 td=799n
meas tran rch_fall when v(rch)=$&half fall=1 td=799n
meas tran trip_v find v(xdut.ramp3) when v(xdut.trip3_n)=$&half fall=1 td=799n
meas tran ramp_low when v(xdut.ramp3)=0.5 rise=1 td=799n
meas tran ramp_high when v(xdut.ramp3)=1.0 rise=1 td=799n
let qn_delay_ns = (qn_rise - det_rise)*1e9
let t1_ns = (qn_fall - det_rise)*1e9
let t2_ns = (rch_rise - qn_fall)*1e9
let t3_ns = (rch_fall - det_rise)*1e9
let pre_gap_ns = (pre_rise - qn_fall)*1e9
let pre_rch_gap_ns = (rch_rise - pre_fall)*1e9
let ramp_v_per_ns = 0.5/(ramp_high - ramp_low)/1e9

* CASE 2
meas tran det2_rise when v(det)=$&half rise=1 td=899n
meas tran rch2_fall when v(rch)=$&half fall=1 td=899n
meas tran qn2_requench when v(qn)=$&half rise=2 td=899n
meas tran qn2_fall when v(qn)=$&half fall=2 td=899n
meas tran rch2_end when v(rch)=$&half fall=2 td=899n
meas tran dout2_fall when v(dout)=$&logic_half fall=1 td=899n
meas tran dout2_rise when v(dout)=$&logic_half rise=2 td=899n
meas tran case2_end_qn_v max v(qn) from=930n to=999n
let t3_held_ns = (rch2_fall - det2_rise)*1e9
let requench_gap_ns = (qn2_requench - rch2_fall)*1e9
let t1_requench_ns = (qn2_fall - qn2_requench)*1e9
let t3_requench_ns = (rch2_end - qn2_requench)*1e9
let dout_low_ns = (dout2_rise - dout2_fall)*1e9

* CASE 3
meas tran rch3_fall when v(rch)=$&half fall=1 td=999n
meas tran qn3_requench when v(qn)=$&half rise=2 td=999n
meas tran case3_end_qn_v max v(qn) from=1030n to=1099n
let requench3_gap_ns = (qn3_requench - rch3_fall)*1e9

* POWER AT 20 MCOUNTS/S
* The 20 uA bias source stands for the bias block and is taken out of the
* supply current. Its drop across the cell is printed on its own.
meas tran supply_a avg i(vdd) from=1100n to=1500n
meas tran logic_a avg i(vddd) from=1100n to=1500n
meas tran bias_v avg v(ib) from=1100n to=1500n
let power_mw = ((-supply_a - 20u)*vecmax(v(vdd)) - logic_a*vecmax(v(vddd)))*1e3
let bias_pin_mw = 20u*bias_v*1e3

* DET INPUT CAPACITANCE
meas tran det_charge integ i(vsense) from=1099n to=1103n
let det_cap_ff = det_charge/vecmax(v(vdd))*1e15

* START-UP AND OPEN BIAS
meas tran rest_qn_max_v max v(qn) from=10n to=799n
meas tran high_pre when v(pre_high)=$&half rise=1
meas tran high_rch when v(rch_high)=$&half rise=1
meas tran high_end_qn_v find v(qn_high) at=799n
meas tran open_rest_qn_max_v max v(qn_open) from=10n to=799n
meas tran open_qn_v find v(qn_open) at=840n
let high_pre_ns = high_pre*1e9
let high_rch_ns = high_rch*1e9

* OVERLAPS
let pre_and_rch = 0.5*(v(pre) + v(rch) - abs(v(pre) - v(rch)))
let qn_and_rch = 0.5*(v(qn) + v(rch) - abs(v(qn) - v(rch)))
meas tran pre_rch_overlap_v max pre_and_rch from=20n to=1500n
meas tran qn_rch_overlap_v max qn_and_rch from=20n to=1500n

* DOUT EDGES
let dout_on = v(dout) gt logic_half
let points = length(dout_on)
let edges = dout_on[1,points-1] - dout_on[0,points-2]
let pulses = floor(mean(edges gt 0)*length(edges) + 0.5)

print qn_delay_ns t1_ns t2_ns t3_ns pre_gap_ns pre_rch_gap_ns trip_v ramp_v_per_ns
print t3_held_ns requench_gap_ns t1_requench_ns t3_requench_ns dout_low_ns requench3_gap_ns
print power_mw bias_pin_mw det_cap_ff high_pre_ns high_rch_ns pulses
quit
.endc
.end
