DACQ model: comparator input noise at its trip point

* BIAS
* The bias block, the hold-off's bias diode and the divider as the channel has them.
vvq vq 0 {vq}
vvdd vdd 0 {vdd}
ibias vdd ibias 20u
rbias ibias 0 10meg
xbias ibias ib0 ib1 ib2 ib3 vdd 0 dacq_bias
xdiode ib0 ib0 0 0 sg13_hv_nmos w=6u l=10u
xload1 ib1 ib1 0 0 sg13_hv_nmos w=6u l=10u
xload2 ib2 ib2 0 0 sg13_hv_nmos w=6u l=10u
xload3 ib3 ib3 0 0 sg13_hv_nmos w=6u l=10u
xmidrail vq 0 vmid dacq_midrail

* COMPARATOR
vcath cath 0 dc {vq-0.2} ac 1
* DET and QP are held low. RCH_B is held low as in recharge, which keeps the
* keepers off, because their loop would otherwise latch the operating point into
* a detection. None of the three acts on the path from the cathode to out2.
vrch_b rch_b 0 {vdd}
vqp qp 0 {vdd}
vdet det 0 0
xcomparator cath vq vdd 0 vmid ib0 rch_b qp det_hi det keep dacq_comparator
cdet_hi det_hi 0 5f
ckeep keep 0 10f

* RESISTOR CHECK
* PSP and r3_cmc come in through OSDI, so the run first shows that an rppd
* resistor makes its thermal noise.
ircheck 0 rcheck dc 10u ac 1
xrcheck rcheck 0 0 rppd w=1u l=36u

.control
set num_threads=1
op
let rcheck_ohm = v(rcheck)/10u
echo "rcheck_ohm = $&rcheck_ohm"
let vq_v = v(vq)
let sweep_low = v(vq) - 0.6
let mid = (v(vq) + v(vdd))/2
set vq_v = "$&vq_v"
set sweep_low = "$&sweep_low"
set mid = "$&mid"
noise v(rcheck) ircheck dec 1 1meg 10meg
setplot previous
let rcheck_density = onoise_spectrum[0]
echo "rcheck_density = $&rcheck_density"

* TRIP POINT
* The cathode is swept down from VQ, as a photon moves it, until DET_HI rises.
dc vcath $vq_v $sweep_low -0.2m
meas dc trip_cath when v(det_hi)=$mid rise=1
let trip_mv = ($vq_v - trip_cath)*1e3
echo "trip_mv = $&trip_mv"
set trip_cath = "$&trip_cath"
alter vcath dc = $trip_cath

* NOISE
noise v(xcomparator.out2) vcath dec 10 1k 100g
let out_total = onoise_total
echo "out_total = $&out_total"
setplot previous
let gain_low = onoise_spectrum[0]/inoise_spectrum[0]
echo "gain_low = $&gain_low"
.endc
.end
