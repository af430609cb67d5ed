DACQ power: one channel at 20 Mcounts/s for 1 us
.include spad.sp
.include ../cells/dacq_channel.sp

* SUPPLIES
* The bias current comes from VDD, so it is counted
.param ib_on=1
.include one_channel.sp
xspad cath anode trig dacq_spad
vanode anode 0 {vq-24}

* ARRIVALS
* One photon every 50 ns from 300 ns, so exactly 20 are detected in the window
vtrig trig 0 pulse(0 1 300n 20p 20p 100p 50n)

.control
set num_threads=1
tran 0.2n 1.3u
meas tran vq_v find v(vq) at=290n
meas tran vdd_v find v(vdd) at=290n
meas tran vddd_v find v(vddd) at=290n
meas tran rch_b_start find v(xdut.rch_b) at=299n
meas tran qn_start find v(xdut.qn) at=299n
let armed = (rch_b_start gt (vq_v+vdd_v)/2) * (qn_start lt vdd_v/2)
meas tran vq_current avg i(vq) from=290n to=1.29u
meas tran vdd_current avg i(vdd) from=290n to=1.29u
meas tran vddd_current avg i(vddd) from=290n to=1.29u

* Current returned into VDD is counted as zero power, because an ordinary
* regulator cannot sink it.
let vq_mw = -vq_v*vq_current*1000
let vdd_mw = -vdd_v*vdd_current*1000
let vddd_mw = -vddd_v*vddd_current*1000
let vdd_counted_mw = vdd_mw*(vdd_mw gt 0)
let power_mw = vq_mw + vdd_counted_mw + vddd_mw
let vdd_return_ua = vdd_current*1e6

* VDD SINK
* Sign as vdd_return_ua: current into the supply is positive. The idle figure is
* one armed channel with the bias block, before the first photon.
meas tran vdd_idle avg i(vdd) from=250n to=295n
meas tran vdd_sink_peak max i(vdd) from=290n to=1.29u
let vdd_idle_ua = vdd_idle*1e6
let vdd_sink_peak_ma = vdd_sink_peak*1e3

* PARTS
* Idle is the armed channel before the first photon. The rest of each supply's mean
* over the window is charge drawn by the 20 events.
meas tran vq_idle avg i(vq) from=250n to=295n
let vq_idle_ua = -vq_idle*1e6
let vq_idle_mw = -vq_v*vq_idle*1000
let vdd_idle_mw = -vdd_v*vdd_idle*1000
let vq_event_pc = -(vq_current - vq_idle)*1u/20*1e12
let vdd_event_pc = -(vdd_current - vdd_idle)*1u/20*1e12
let vq_event_mw = vq_mw - vq_idle_mw
let vdd_event_mw = vdd_mw - vdd_idle_mw
let above = v(dout) gt 'vddd_v/2'
let after = time gt 290n
let steps = (above[1,length(above)-1] - above[0,length(above)-2]) * after[1,length(after)-1]
let counts = floor(mean(steps gt 0)*length(steps) + 0.5)
print armed power_mw vq_mw vdd_mw vddd_mw vdd_return_ua vdd_idle_ua vdd_sink_peak_ma counts
print vq_idle_ua vq_idle_mw vdd_idle_mw vq_event_pc vdd_event_pc vq_event_mw vdd_event_mw
.endc
.end
