DACQ power: one channel at 20 Mcounts/s for 1 us
.include spad.sp
.include ../cells/dacq_channel.sp

* SUPPLIES
* The bias current comes from VDD, so it is counted
vq vq 0 {vq}
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ibias vdd ibias 20u
rbias ibias 0 10meg                                          $ output resistance of the bias source
xbias ibias ib0 ib1 ib2 ib3 vdd 0 dacq_bias
* The other three channels' bias diodes, so no mirror output is left floating
xload1 ib1 ib1 0 0 sg13_hv_nmos w=6u l=10u
xload2 ib2 ib2 0 0 sg13_hv_nmos w=6u l=10u
xload3 ib3 ib3 0 0 sg13_hv_nmos w=6u l=10u
xdut cath vq vdd vddd 0 ib0 dout dacq_channel
cdout dout 0 10f
xspad cath anode trig dacq_spad
vanode anode 0 {vq-24}

* ARRIVALS
* One photon every 50 ns from 100 ns, so exactly 20 are detected in the window
vtrig trig 0 pulse(0 1 100n 20p 20p 100p 50n)

* ARMED START
* A held-off channel is also a valid operating point, so the armed one is chosen
.ic v(cath)={vq} v(xdut.det_hi)={vdd} v(xdut.det)=0 v(xdut.qn)=0

.control
set num_threads=1
tran 0.2n 1.1u
meas tran vq_v find v(vq) at=15n
meas tran vdd_v find v(vdd) at=15n
meas tran vddd_v find v(vddd) at=15n
meas tran vq_current avg i(vq) from=90n to=1.09u
meas tran vdd_current avg i(vdd) from=90n to=1.09u
meas tran vddd_current avg i(vddd) from=90n to=1.09u

* Current returned into VDD is counted as zero power, because an ordinary
* regulator cannot sink it.
let vq_mw = -vq_v*vq_current*1000
let vdd_mw = -vdd_v*vdd_current*1000
let vddd_mw = -vddd_v*vddd_current*1000
let vdd_counted_mw = vdd_mw*(vdd_mw gt 0)
let power_mw = vq_mw + vdd_counted_mw + vddd_mw
let vdd_return_ua = vdd_current*1e6
let above = v(dout) gt 'vddd_v/2'
let steps = above[1,length(above)-1] - above[0,length(above)-2]
let counts = mean(steps gt 0)*length(steps)
print power_mw vq_mw vdd_mw vddd_mw vdd_return_ua counts
.endc
.end
