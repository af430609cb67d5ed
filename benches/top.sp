DACQ top: four channels and the decision logic, 12 bits at 50 Mbit/s return-to-zero, KSEL open
.include spad.sp
.include ../cells/dacq_top.sp

* SUPPLIES AND BIAS
vq vq 0 {vq}
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ibias vdd ibias 20u
cibias ibias 0 1p                                           $ bias pin and its pad
xdut cath0 cath1 cath2 cath3 vq vdd vddd 0 ibias ksel0 ksel1 dout0 dout1 dout2 dout3 dacq_top

* SPADS
xspad0 cath0 anode trig0 dacq_spad
xspad1 cath1 anode trig1 dacq_spad
xspad2 cath2 anode trig2 dacq_spad
xspad3 cath3 anode trig3 dacq_spad
vanode anode 0 {vq-24}

* PHOTONS
* Pattern 101100101101. A one fires every channel in the light half. A zero carries
* dark counts on at most three channels (bits 1, 4, 7 and 10).
vtrig0 trig0 0 pwl(0 0
+ 21n 0 21.02n 1 21.12n 1 21.14n 0
+ 41.5n 0 41.52n 1 41.62n 1 41.64n 0
+ 64n 0 64.02n 1 64.12n 1 64.14n 0
+ 82.5n 0 82.52n 1 82.62n 1 82.64n 0
+ 144n 0 144.02n 1 144.12n 1 144.14n 0
+ 181n 0 181.02n 1 181.12n 1 181.14n 0
+ 205.5n 0 205.52n 1 205.62n 1 205.64n 0
+ 221.5n 0 221.52n 1 221.62n 1 221.64n 0
+ 242.5n 0 242.52n 1 242.62n 1 242.64n 0)
vtrig1 trig1 0 pwl(0 0
+ 22.5n 0 22.52n 1 22.62n 1 22.64n 0
+ 43n 0 43.02n 1 43.12n 1 43.14n 0
+ 61n 0 61.02n 1 61.12n 1 61.14n 0
+ 85.5n 0 85.52n 1 85.62n 1 85.64n 0
+ 141n 0 141.02n 1 141.12n 1 141.14n 0
+ 163n 0 163.02n 1 163.12n 1 163.14n 0
+ 182.5n 0 182.52n 1 182.62n 1 182.64n 0
+ 204n 0 204.02n 1 204.12n 1 204.14n 0
+ 245.5n 0 245.52n 1 245.62n 1 245.64n 0)
vtrig2 trig2 0 pwl(0 0
+ 24n 0 24.02n 1 24.12n 1 24.14n 0
+ 44.5n 0 44.52n 1 44.62n 1 44.64n 0
+ 65.5n 0 65.52n 1 65.62n 1 65.64n 0
+ 81n 0 81.02n 1 81.12n 1 81.14n 0
+ 145.5n 0 145.52n 1 145.62n 1 145.64n 0
+ 164.5n 0 164.52n 1 164.62n 1 164.64n 0
+ 184n 0 184.02n 1 184.12n 1 184.14n 0
+ 202.5n 0 202.52n 1 202.62n 1 202.64n 0
+ 241n 0 241.02n 1 241.12n 1 241.14n 0)
vtrig3 trig3 0 pwl(0 0
+ 25.5n 0 25.52n 1 25.62n 1 25.64n 0
+ 62.5n 0 62.52n 1 62.62n 1 62.64n 0
+ 84n 0 84.02n 1 84.12n 1 84.14n 0
+ 106n 0 106.02n 1 106.12n 1 106.14n 0
+ 142.5n 0 142.52n 1 142.62n 1 142.64n 0
+ 185.5n 0 185.52n 1 185.62n 1 185.64n 0
+ 201n 0 201.02n 1 201.12n 1 201.14n 0
+ 226n 0 226.02n 1 226.12n 1 226.14n 0
+ 244n 0 244.02n 1 244.12n 1 244.14n 0)

* CLOCK AND RESET
* Boundaries are the CLK rising edges at 20 ns, 40 ns and so on, through 50 ohm.
vclk clk_source 0 pulse(0 {vddd} 20n 100p 100p 9.9n 20n)
rclk clk_source clk 50
cclk clk 0 10f
vrst rst_source 0 pwl(0 0 15n 0 15.1n {vddd})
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

* Armed start, because a held-off channel is also a valid operating point
.ic v(cath0)={vq} v(xdut.xchannel0.det_hi)={vdd} v(xdut.xchannel0.det)=0 v(xdut.xchannel0.qn)=0 v(cath1)={vq} v(xdut.xchannel1.det_hi)={vdd} v(xdut.xchannel1.det)=0 v(xdut.xchannel1.qn)=0 v(cath2)={vq} v(xdut.xchannel2.det_hi)={vdd} v(xdut.xchannel2.det)=0 v(xdut.xchannel2.qn)=0 v(cath3)={vq} v(xdut.xchannel3.det_hi)={vdd} v(xdut.xchannel3.det)=0 v(xdut.xchannel3.qn)=0

.control
set num_threads=1
let vddd_v = @vddd[dc]
tran 50p 275n

* EXPECTED
* Bit n is read 10 ns after the boundary that ends it.
compose sample_at values 50n 70n 90n 110n 130n 150n 170n 190n 210n 230n 250n 270n
compose expect_bit values 1 0 1 1 0 0 1 0 1 1 0 1
compose expect_hit0 values 1 1 1 1 0 0 1 0 1 1 1 1
compose expect_hit1 values 1 1 1 1 0 0 1 1 1 1 0 1
compose expect_hit2 values 1 1 1 1 0 0 1 1 1 1 0 1
compose expect_hit3 values 1 0 1 1 1 0 1 0 1 1 1 1
compose expect_counts values 9 9 9 9

* BIT AND HIT
* Every check that passes takes one off, so a check that cannot be made stays an error.
let errors = length(sample_at)*5 + 4
foreach node bit hit0 hit1 hit2 hit3
  let expected = expect_$node
  let index = 0
  while index < length(sample_at)
    let inside = (time ge sample_at[index] - 5n) * (time le sample_at[index] + 5n)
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

* COUNTS
let channel = 0
foreach node dout0 dout1 dout2 dout3
  let above = v($node) gt 'vddd_v/2'
  let steps = above[1,length(above)-1] - above[0,length(above)-2]
  let counted = mean(steps gt 0)*length(steps)
  let errors = errors + abs(counted - expect_counts[channel]) - 1
  let channel = channel + 1
end

meas tran first_photon when v(trig0)=0.5 rise=1
meas tran first_count when v(dout0)='vddd_v/2' rise=1
let detect_delay_ns = (first_count - first_photon)*1e9
print errors detect_delay_ns
.endc
.end
