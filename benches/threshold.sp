DACQ threshold: slow cathode ramp through the SPAD series resistance
.include ../cells/dacq_channel.sp

* STIMULUS
* 4 mV/ns, so the comparator delay moves the trip point by about 2 mV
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
vramp source 0 pwl(0 {vq} 20n {vq} 25n {vq-0.1} 85n {vq-0.34})
rsource source cath 1k
cpad cath 0 0.5p

* ARMED START
* A held-off channel is also a valid operating point, so the armed one is chosen
.ic v(cath)={vq} v(xdut.det_hi)={vdd} v(xdut.det)=0 v(xdut.qn)=0

.control
set num_threads=1
tran 0.5n 87n
meas tran vq_v find v(vq) at=15n
meas tran vdd_v find v(vdd) at=15n
meas tran cath_trip find v(cath) when v(xdut.det_hi)='(vq_v+vdd_v)/2' rise=1 from=22n
let vth_mv = (vq_v - cath_trip)*1000
print vth_mv
.endc
.end
