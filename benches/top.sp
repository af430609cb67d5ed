DACQ top: four channels and the decision logic, 4 bits at 50 Mbit/s return-to-zero, KSEL open
.include spad.sp
.include ../cells/dacq_top.sp

* SUPPLIES AND BIAS
.param ib_on=1
.include supplies.sp
xdut cath0 cath1 cath2 cath3 vq vdd vddd 0 ibias ksel0 ksel1 dout0 dout1 dout2 dout3 dacq_top

* SPADS
xspad0 cath0 anode trig0 dacq_spad
xspad1 cath1 anode trig1 dacq_spad
xspad2 cath2 anode trig2 dacq_spad
xspad3 cath3 anode trig3 dacq_spad
vanode anode 0 {vq-24}

* PHOTONS
* Pattern 1010 from 100 ns, once every channel is armed. A one fires every channel
* early in the light half, close together to keep the run short. The first zero
* carries dark counts on three channels, one fewer than k, and the second carries none.
vtrig0 trig0 0 pwl(0 0 101n 0 101.02n 1 101.12n 1 101.14n 0 122n 0 122.02n 1 122.12n 1 122.14n 0
+ 141.6n 0 141.62n 1 141.72n 1 141.74n 0)
vtrig1 trig1 0 pwl(0 0 101.2n 0 101.22n 1 101.32n 1 101.34n 0 122.2n 0 122.22n 1 122.32n 1 122.34n 0
+ 141.4n 0 141.42n 1 141.52n 1 141.54n 0)
vtrig2 trig2 0 pwl(0 0 101.4n 0 101.42n 1 101.52n 1 101.54n 0 122.4n 0 122.42n 1 122.52n 1 122.54n 0
+ 141.2n 0 141.22n 1 141.32n 1 141.34n 0)
vtrig3 trig3 0 pwl(0 0 101.6n 0 101.62n 1 101.72n 1 101.74n 0 141n 0 141.02n 1 141.12n 1 141.14n 0)

* CLOCK AND RESET
* Boundaries are the CLK rising edges at 100 ns, 120 ns and so on, through 50 ohm.
* Reset is held through the power-up.
vclk clk_source 0 pulse(0 {vddd} 80n 100p 100p 9.9n 20n)
rclk clk_source clk 50
cclk clk 0 10f
vrst rst_source 0 pwl(0 0 95n 0 95.1n {vddd})
rrst rst_source rst_n 50
crst rst_n 0 10f
cksel0 ksel0 0 10f                                           $ open pins, pad only
cksel1 ksel1 0 10f
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f

* DECISION LOGIC
.model vddd_in adc_bridge(in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p)
.model vddd_out dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=100p t_fall=100p)
.model decision d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/dacq_decision_cosim.vvp"] delay=200p)
ain [ksel1 ksel0 rst_n clk dout3 dout2 dout1 dout0] [d_ksel1 d_ksel0 d_rst_n d_clk d_det3 d_det2 d_det1 d_det0] vddd_in
adecision [d_ksel1 d_ksel0 d_rst_n d_clk d_det3 d_det2 d_det1 d_det0] [d_bit d_hit3 d_hit2 d_hit1 d_hit0] decision
aout [d_bit d_hit3 d_hit2 d_hit1 d_hit0] [bit hit3 hit2 hit1 hit0] vddd_out

* BIAS START
* The mirror gates start at their settled level, as in the one-channel benches
.ic v(ibias)=1.41 v(xdut.ib0)=1.41 v(xdut.ib1)=1.41 v(xdut.ib2)=1.41 v(xdut.ib3)=1.41

.control
set num_threads=1
save bit hit0 hit1 hit2 hit3 dout0 dout1 dout2 dout3 trig0 vq vdd
+ xdut.xchannel0.rch_b xdut.xchannel1.rch_b xdut.xchannel2.rch_b xdut.xchannel3.rch_b
+ xdut.xchannel0.qn xdut.xchannel1.qn xdut.xchannel2.qn xdut.xchannel3.qn
tran 0.2n 195n

* EXPECTED
* Bit n is read 10 ns after the boundary that ends it.
compose sample_at values 130n 150n 170n 190n
compose expect_bit values 1 0 1 0
compose expect_hit0 values 1 1 1 0
compose expect_hit1 values 1 1 1 0
compose expect_hit2 values 1 1 1 0
compose expect_hit3 values 1 0 1 0
compose expect_counts values 3 3 3 2

* BIT AND HIT
* Every check that passes takes one off, so a check that cannot be made stays an error.
let errors = length(sample_at)*5 + 4 + 4
foreach node bit hit0 hit1 hit2 hit3
  let expected = expect_$node
  let index = 0
  while index < length(sample_at)
    let inside = (time ge sample_at[index] - 4n) * (time le sample_at[index] + 4n)
    let highest = vecmax(v($node) * inside)
    let lowest = vecmin(v($node) + 10 * (1 - inside))
    if expected[index] gt 0.5
      let errors = errors - (lowest ge 0.8)
    else
      let errors = errors - (highest le 0.4)
    end
    let index = index + 1
  end
end

* ARMED AT THE FIRST PHOTON
* A channel that is not armed when the light starts counts as one more error
meas tran vq_v find v(vq) at=99n
meas tran vdd_v find v(vdd) at=99n
meas tran rch_b_start0 find v(xdut.xchannel0.rch_b) at=99n
meas tran qn_start0 find v(xdut.xchannel0.qn) at=99n
let errors = errors - (rch_b_start0 gt (vq_v+vdd_v)/2) * (qn_start0 lt vdd_v/2)
meas tran rch_b_start1 find v(xdut.xchannel1.rch_b) at=99n
meas tran qn_start1 find v(xdut.xchannel1.qn) at=99n
let errors = errors - (rch_b_start1 gt (vq_v+vdd_v)/2) * (qn_start1 lt vdd_v/2)
meas tran rch_b_start2 find v(xdut.xchannel2.rch_b) at=99n
meas tran qn_start2 find v(xdut.xchannel2.qn) at=99n
let errors = errors - (rch_b_start2 gt (vq_v+vdd_v)/2) * (qn_start2 lt vdd_v/2)
meas tran rch_b_start3 find v(xdut.xchannel3.rch_b) at=99n
meas tran qn_start3 find v(xdut.xchannel3.qn) at=99n
let errors = errors - (rch_b_start3 gt (vq_v+vdd_v)/2) * (qn_start3 lt vdd_v/2)

* COUNTS
let channel = 0
foreach node dout0 dout1 dout2 dout3
  let above = v($node) gt 0.6
  let after = time gt 90n
  let steps = (above[1,length(above)-1] - above[0,length(above)-2]) * after[1,length(after)-1]
  let counted = floor(mean(steps gt 0)*length(steps) + 0.5)
  let errors = errors + abs(counted - expect_counts[channel]) - 1
  let channel = channel + 1
end

meas tran first_photon when v(trig0)=0.5 rise=1 from=90n
meas tran first_count when v(dout0)=0.6 rise=1 from=90n
let detect_delay_ns = (first_count - first_photon)*1e9
print errors detect_delay_ns
.endc
.end
