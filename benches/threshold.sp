DACQ threshold: slow cathode ramp through the SPAD series resistance
.include ../cells/dacq_channel.sp

* STIMULUS
* 4 mV/ns, so the comparator delay moves the trip point by about 2 mV. The
* source follows VQ up at power-up, and the ramp starts at 300 ns once the
* reference current has settled. A ramp at 100 ns read 3 mV high.
.param ib_on=1
.include one_channel.sp
vramp source 0 pwl(0 0 5n {vq} 300n {vq} 305n {vq-0.1} 365n {vq-0.34})
rsource source cath 1k
cpad cath 0 0.5p

.control
set num_threads=1
save cath vq vdd xdut.det_hi xdut.qn xdut.rch_b

* The run ends once DET_HI passes 5.2 V on the ramp, above the measured level at
* every corner, since the quench that follows fights the source and costs more
* time than the ramp itself.
stop when time > 305n when v(xdut.det_hi) > 5.2

* Steps of at most 0.2 ns, as in the channel bench. With 0.5 ns steps two mismatch
* samples found no step at all where the hold-off's first trip comparator snaps
* during the power-up.
tran 0.2n 367n
meas tran vq_v find v(vq) at=299n
meas tran vdd_v find v(vdd) at=299n

* ARMED AT THE RAMP
meas tran det_hi_start find v(xdut.det_hi) at=299n
meas tran qn_start find v(xdut.qn) at=299n
meas tran rch_b_start find v(xdut.rch_b) at=299n
let armed = (det_hi_start lt (vq_v+vdd_v)/2) * (qn_start lt vdd_v/2) * (rch_b_start gt (vq_v+vdd_v)/2)

meas tran cath_trip find v(cath) when v(xdut.det_hi)='(vq_v+vdd_v)/2' rise=1 from=302n
let vth_mv = (vq_v - cath_trip)*1000
print armed vth_mv
.endc
.end
