DACQ channel with no bias current: one photon, then the channel must rest safely
.include spad.sp
.include ../cells/dacq_channel.sp

* STIMULUS
.param t_first=100n ib_on=0
.include one_channel.sp
xspad cath anode trig dacq_spad
vanode anode 0 {vq-24}
vtrig trig 0 pwl(0 0 {t_first} 0 {t_first+20p} 1 {t_first+120p} 1 {t_first+140p} 0)

.control
set num_threads=1
tran 0.2n 150n
meas tran vq_v find v(vq) at=99n
meas tran vdd_v find v(vdd) at=99n
meas tran qn_end find v(xdut.qn) at=149n
meas tran cath_end find v(cath) at=149n
* Either quenched with the cathode low, or idle with the cathode at VQ
let no_bias_rests_safe = ((qn_end gt 0.8*vdd_v) * (cath_end lt 1)) + ((qn_end lt 0.5) * (cath_end gt (vq_v+vdd_v)/2))
print no_bias_rests_safe
.endc
.end
