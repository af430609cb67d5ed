DACQ channel with no bias current: one photon, then the channel must rest safely
.include spad.sp
.include ../cells/dacq_channel.sp

* STIMULUS
.param t_first=20n t_second=1u ib_on=0
* One channel with its bias, SPAD and trigger, shared with the no-bias bench
.include one_channel.sp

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
