DACQ threshold: slow cathode ramp through the SPAD series resistance
.include ../cells/dacq_channel.sp

* STIMULUS
* 4 mV/ns, so the comparator delay moves the trip point by about 2 mV
vq vq 0 {vq}
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ibias vdd ibias 20u
cibias ibias 0 1p                                           $ bias pin and its pad
xbias ibias ib0 ib1 ib2 ib3 vdd 0 dacq_bias
xdut cath vq vdd vddd 0 ib0 dout dacq_channel
cdout dout 0 10f
vramp source 0 pwl(0 {vq} 5n {vq} 10n {vq-0.1} 70n {vq-0.34})
rsource source cath 1k
cpad cath 0 0.5p

* Armed start, because a held-off channel is also a valid operating point
.ic v(cath)={vq} v(xdut.det_hi)={vdd} v(xdut.det)=0 v(xdut.qn)=0

.control
set num_threads=1
let vq_v = @vq[dc]
let vdd_v = @vdd[dc]
tran 0.5n 72n
meas tran cath_trip find v(cath) when v(xdut.det_hi)='(vq_v+vdd_v)/2' rise=1 from=10n
let vth_mv = (vq_v - cath_trip)*1000
print vth_mv
.endc
.end
