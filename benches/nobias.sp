DACQ channel with no bias current: one photon, then the channel must rest safely
.include spad.sp
.include ../cells/dacq_channel.sp

* STIMULUS
.param t_first=20n t_second=1u ib_on=0
vq vq 0 {vq}
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ibias vdd ibias {20u*ib_on}
rbias ibias 0 10meg                                          $ output resistance of the bias source
xbias ibias ib0 ib1 ib2 ib3 vdd 0 dacq_bias
* The other three channels' bias diodes, so no mirror output is left floating
xload1 ib1 ib1 0 0 sg13_hv_nmos w=6u l=10u
xload2 ib2 ib2 0 0 sg13_hv_nmos w=6u l=10u
xload3 ib3 ib3 0 0 sg13_hv_nmos w=6u l=10u
xdut cath vq vdd vddd 0 ib0 dout dacq_channel
cdout dout 0 10f                                             $ logic input and route
xspad cath anode trig dacq_spad
vanode anode 0 {vq-24}
vtrig trig 0 pwl(0 0 {t_first} 0 {t_first+20p} 1 {t_first+120p} 1 {t_first+140p} 0
+ {t_second} 0 {t_second+20p} 1 {t_second+120p} 1 {t_second+140p} 0)

* ARMED START
* A held-off channel is also a valid operating point, so the armed one is chosen
.ic v(cath)={vq} v(xdut.det_hi)={vdd} v(xdut.det)=0 v(xdut.qn)=0 v(ib0)={1.41*ib_on}

.control
set num_threads=1
tran 0.2n 50n
meas tran vq_v find v(vq) at=15n
meas tran vdd_v find v(vdd) at=15n
meas tran qn_end find v(xdut.qn) at=49n
meas tran cath_end find v(cath) at=49n
* Either quenched with the cathode low, or idle with the cathode at VQ
let no_bias_rests_safe = ((qn_end gt 0.8*vdd_v) * (cath_end lt 1)) + ((qn_end lt 0.5) * (cath_end gt (vq_v+vdd_v)/2))
print no_bias_rests_safe
.endc
.end
