DACQ channel: one photon after a second at rest
.include spad.sp
.include ../cells/dacq_channel.sp

* STIMULUS
* The channel fires during the power-up and then rests for a second, long enough
* for every node that leakage alone sets to reach its rest level.
.param t_photon=1 ib_on=1
.include one_channel.sp
xspad cath anode photon dacq_spad
vanode anode 0 {vq-24}
vphoton photon 0 pwl(0 0 {t_photon} 0 {t_photon+20p} 1 {t_photon+120p} 1 {t_photon+140p} 0)

.control
set num_threads=1
save cath vq vdd xdut.qn xdut.det xdut.rch_b xdut.xholdoff.ready xdut.xshift_dn.kick_b

* ONE SECOND AT REST
* Steps of up to 1 ms cross the rest. ngspice merges breakpoints closer than
* 5e-5 of the largest step, which would swallow the photon's edges, so minbreak
* is set below them.
option minbreak=1e-12
tran 1n 1.00000006 0 1m
meas tran vq_v find v(vq) at=0.5
meas tran vdd_v find v(vdd) at=0.5

* ARMED AT THE PHOTON
meas tran rch_b_start find v(xdut.rch_b) at=0.999999999
meas tran qn_start find v(xdut.qn) at=0.999999999
meas tran det_start find v(xdut.det) at=0.999999999
meas tran ready_start find v(xdut.xholdoff.ready) at=0.999999999
meas tran cath_start find v(cath) at=0.999999999
meas tran kick_b_v find v(xdut.xshift_dn.kick_b) at=0.999999999
let armed = (rch_b_start gt (vq_v+vdd_v)/2) * (qn_start lt vdd_v/2) * (det_start lt vdd_v/2) * (ready_start gt vdd_v/2) * (cath_start gt vq_v-0.1)

* DELAYS
* A measured time near one second keeps only seven digits, so each delay is
* measured between its own two edges.
meas tran quench_delay trig v(cath) val='vq_v-0.2' fall=1 td=0.999999999 targ v(xdut.qn) val='vdd_v/2' rise=1 td=0.999999999
meas tran detect_to_det trig v(cath) val='vq_v-0.2' fall=1 td=0.999999999 targ v(xdut.det) val='vdd_v/2' rise=1 td=0.999999999
let quench_delay_ns = quench_delay*1e9
let detect_to_det_ns = detect_to_det*1e9
print armed quench_delay_ns detect_to_det_ns kick_b_v
.endc
.end
