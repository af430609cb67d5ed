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
