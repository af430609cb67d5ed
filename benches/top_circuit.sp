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

* CLOCK AND RESET
* Boundaries are the CLK rising edges at t_light, 20 ns later and so on, through
* 50 ohm. Reset is held through the power-up.
vclk clk_source 0 pulse(0 {vddd} {t_light-20n} 100p 100p 9.9n 20n)
rclk clk_source clk 50
cclk clk 0 10f
vrst rst_source 0 pwl(0 0 {t_light-5n} 0 {t_light-4.9n} {vddd})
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
