DACQ top: four channels and the decision logic, 4 bits at 50 Mbit/s return-to-zero, KSEL open
.param t_light=100n
.csparam light_at={t_light}
.include top_circuit.sp

* PHOTONS
* Pattern 1010 from t_light, once every channel is armed. A one fires every channel
* early in the light half, all at the same moment, so the channels share their time
* steps (a quarter fewer than with 0.2 ns between them). The first zero carries dark
* counts on three channels, one fewer than k, and the second carries none.
vtrig0 trig0 0 pwl(0 0 {t_light+1n} 0 {t_light+1.02n} 1 {t_light+1.12n} 1 {t_light+1.14n} 0
+ {t_light+22n} 0 {t_light+22.02n} 1 {t_light+22.12n} 1 {t_light+22.14n} 0
+ {t_light+41n} 0 {t_light+41.02n} 1 {t_light+41.12n} 1 {t_light+41.14n} 0)
vtrig1 trig1 0 pwl(0 0 {t_light+1n} 0 {t_light+1.02n} 1 {t_light+1.12n} 1 {t_light+1.14n} 0
+ {t_light+22n} 0 {t_light+22.02n} 1 {t_light+22.12n} 1 {t_light+22.14n} 0
+ {t_light+41n} 0 {t_light+41.02n} 1 {t_light+41.12n} 1 {t_light+41.14n} 0)
vtrig2 trig2 0 pwl(0 0 {t_light+1n} 0 {t_light+1.02n} 1 {t_light+1.12n} 1 {t_light+1.14n} 0
+ {t_light+22n} 0 {t_light+22.02n} 1 {t_light+22.12n} 1 {t_light+22.14n} 0
+ {t_light+41n} 0 {t_light+41.02n} 1 {t_light+41.12n} 1 {t_light+41.14n} 0)
vtrig3 trig3 0 pwl(0 0 {t_light+1n} 0 {t_light+1.02n} 1 {t_light+1.12n} 1 {t_light+1.14n} 0
+ {t_light+41n} 0 {t_light+41.02n} 1 {t_light+41.12n} 1 {t_light+41.14n} 0)

.control
set num_threads=1
set xtrtol=7
save bit hit0 hit1 hit2 hit3 dout0 dout1 dout2 dout3 trig0 vq vdd i(vdd)
+ xdut.xchannel0.rch_b xdut.xchannel1.rch_b xdut.xchannel2.rch_b xdut.xchannel3.rch_b
+ xdut.xchannel0.qn xdut.xchannel1.qn xdut.xchannel2.qn xdut.xchannel3.qn
let stop = light_at + 95n
set stop = "$&stop"
tran 0.2n $stop

* EXPECTED
* Bit n is read 10 ns after the boundary that ends it.
let sample_at = light_at + 30n + 20n*vector(4)
compose expect_bit values 1 0 1 0
compose expect_hit0 values 1 1 1 0
compose expect_hit1 values 1 1 1 0
compose expect_hit2 values 1 1 1 0
compose expect_hit3 values 1 0 1 0
compose expect_counts values 3 3 3 2
.endc
.include top_check.sp
.end
