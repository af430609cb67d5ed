DACQ stress: seeded Poisson arrivals on one channel
.include spad.sp
.include ../cells/dacq_channel.sp

* stress: window xdut.rch
vq vq 0 {vq}
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ibias vdd ibias 20u
cibias ibias 0 1p                                           $ bias pin and its pad
xbias ibias ib0 ib1 ib2 ib3 vdd 0 dacq_bias
xdut cath vq vdd vddd 0 ib0 dout dacq_channel
cdout dout 0 10f
xspad cath anode trig dacq_spad
vanode anode 0 {vq-24}

* Armed start, because a held-off channel is also a valid operating point
.ic v(cath)={vq} v(xdut.det_hi)={vdd} v(xdut.det)=0 v(xdut.qn)=0
