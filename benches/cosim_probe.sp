DACQ decision logic in d_cosim, four-hit and three-hit bits at 50 Mbit/s

.param vddd=1.2 tedge=100p

* CLOCK AND RESET
* Boundaries are the CLK rising edges at 20 ns, 40 ns, 60 ns and so on.
vclk clk 0 pulse(0 {vddd} 20n {tedge} {tedge} 9.9n 20n)
vrst rst_n 0 pwl(0 0 15n 0 {15n+tedge} {vddd})
vksel1 ksel1 0 0
vksel0 ksel0 0 0

* DETECTIONS
* Bit 20-40 ns has all four channels (BIT=1). Bit 40-60 ns has channels 0 to 2, with channel 0
* firing twice, which must count once (BIT=0 at k=4). Bit 60-80 ns is empty. Bit 80-100 ns has
* all four again with channel 3 firing twice.
vdet0 det0 0 pwl(0 0 22n 0 {22n+tedge} {vddd} 25n {vddd} {25n+tedge} 0
+ 42n 0 {42n+tedge} {vddd} 45n {vddd} {45n+tedge} 0
+ 48n 0 {48n+tedge} {vddd} 51n {vddd} {51n+tedge} 0
+ 83n 0 {83n+tedge} {vddd} 86n {vddd} {86n+tedge} 0)
vdet1 det1 0 pwl(0 0 23n 0 {23n+tedge} {vddd} 26n {vddd} {26n+tedge} 0
+ 43n 0 {43n+tedge} {vddd} 46n {vddd} {46n+tedge} 0
+ 84n 0 {84n+tedge} {vddd} 87n {vddd} {87n+tedge} 0)
vdet2 det2 0 pwl(0 0 24n 0 {24n+tedge} {vddd} 27n {vddd} {27n+tedge} 0
+ 44n 0 {44n+tedge} {vddd} 47n {vddd} {47n+tedge} 0
+ 85n 0 {85n+tedge} {vddd} 88n {vddd} {88n+tedge} 0)
vdet3 det3 0 pwl(0 0 25n 0 {25n+tedge} {vddd} 28n {vddd} {28n+tedge} 0
+ 81n 0 {81n+tedge} {vddd} 84n {vddd} {84n+tedge} 0
+ 90n 0 {90n+tedge} {vddd} 93n {vddd} {93n+tedge} 0)

* BRIDGES AND LOGIC
.model vddd_in adc_bridge(in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p)
.model vddd_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=100p t_fall=100p)
.model decision d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/dacq_decision_cosim.vvp"] delay=200p)

ain [ksel1 ksel0 rst_n clk det3 det2 det1 det0] [d_ksel1 d_ksel0 d_rst_n d_clk d_det3 d_det2 d_det1 d_det0] vddd_in
adecision [d_ksel1 d_ksel0 d_rst_n d_clk d_det3 d_det2 d_det1 d_det0] [d_bit d_hit3 d_hit2 d_hit1 d_hit0] decision
aout [d_bit d_hit3 d_hit2 d_hit1 d_hit0] [bit hit3 hit2 hit1 hit0] vddd_out

.control
set num_threads=1
save clk bit hit3 hit2 hit1 hit0
tran 10p 116n

* EXPECTED OUTPUTS
* Each window lies between two boundaries, where BIT and HIT must hold the bit that just ended.
compose window_start values 25n 45n 65n 85n 105n
compose expect_bit values 0 1 0 0 1
compose expect_hit3 values 0 1 0 0 1
compose expect_hit2 values 0 1 1 0 1
compose expect_hit1 values 0 1 1 0 1
compose expect_hit0 values 0 1 1 0 1

* COMPARE
* Every check that passes takes one off the count, so a check that cannot be evaluated stays an error.
let errors = length(window_start) * 5
foreach node bit hit3 hit2 hit1 hit0
  unlet expected
  let expected = expect_$node
  let index = 0
  while index < length(window_start)
    unlet inside highest lowest
    let inside = (time ge window_start[index]) * (time le window_start[index] + 10n)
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

meas tran delay_bit trig v(clk) val=0.6 rise=2 targ v(bit) val=0.6 rise=1
let bit_delay_ns = delay_bit * 1e9
print errors
print bit_delay_ns
.endc

.end
