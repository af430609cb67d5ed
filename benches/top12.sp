DACQ top: four channels and the decision logic, 12 bits at 50 Mbit/s return-to-zero, KSEL open
.param t_light=100n
.csparam light_at={t_light}
.include top_circuit.sp

* PHOTONS
* Pattern 101010010101 from t_light. The ones fire every channel early, spread over
* the light half, or late in it. The zeros carry no light, three dark counts (one
* fewer than k) on two different sets of channels, one late dark count, or two.
vtrig0 trig0 0 pwl(0 0 {t_light+1n} 0 {t_light+1.02n} 1 {t_light+1.12n} 1 {t_light+1.14n} 0
+ {t_light+22n} 0 {t_light+22.02n} 1 {t_light+22.12n} 1 {t_light+22.14n} 0
+ {t_light+42n} 0 {t_light+42.02n} 1 {t_light+42.12n} 1 {t_light+42.14n} 0
+ {t_light+88n} 0 {t_light+88.02n} 1 {t_light+88.12n} 1 {t_light+88.14n} 0
+ {t_light+114n} 0 {t_light+114.02n} 1 {t_light+114.12n} 1 {t_light+114.14n} 0
+ {t_light+143n} 0 {t_light+143.02n} 1 {t_light+143.12n} 1 {t_light+143.14n} 0
+ {t_light+181n} 0 {t_light+181.02n} 1 {t_light+181.12n} 1 {t_light+181.14n} 0
+ {t_light+221n} 0 {t_light+221.02n} 1 {t_light+221.12n} 1 {t_light+221.14n} 0)
vtrig1 trig1 0 pwl(0 0 {t_light+1.2n} 0 {t_light+1.22n} 1 {t_light+1.32n} 1 {t_light+1.34n} 0
+ {t_light+22.2n} 0 {t_light+22.22n} 1 {t_light+22.32n} 1 {t_light+22.34n} 0
+ {t_light+44n} 0 {t_light+44.02n} 1 {t_light+44.12n} 1 {t_light+44.14n} 0
+ {t_light+88.3n} 0 {t_light+88.32n} 1 {t_light+88.42n} 1 {t_light+88.44n} 0
+ {t_light+123n} 0 {t_light+123.02n} 1 {t_light+123.12n} 1 {t_light+123.14n} 0
+ {t_light+143.2n} 0 {t_light+143.22n} 1 {t_light+143.32n} 1 {t_light+143.34n} 0
+ {t_light+181.2n} 0 {t_light+181.22n} 1 {t_light+181.32n} 1 {t_light+181.34n} 0
+ {t_light+221.2n} 0 {t_light+221.22n} 1 {t_light+221.32n} 1 {t_light+221.34n} 0)
vtrig2 trig2 0 pwl(0 0 {t_light+1.4n} 0 {t_light+1.42n} 1 {t_light+1.52n} 1 {t_light+1.54n} 0
+ {t_light+22.4n} 0 {t_light+22.42n} 1 {t_light+22.52n} 1 {t_light+22.54n} 0
+ {t_light+46n} 0 {t_light+46.02n} 1 {t_light+46.12n} 1 {t_light+46.14n} 0
+ {t_light+88.6n} 0 {t_light+88.62n} 1 {t_light+88.72n} 1 {t_light+88.74n} 0
+ {t_light+123.2n} 0 {t_light+123.22n} 1 {t_light+123.32n} 1 {t_light+123.34n} 0
+ {t_light+143.4n} 0 {t_light+143.42n} 1 {t_light+143.52n} 1 {t_light+143.54n} 0
+ {t_light+165n} 0 {t_light+165.02n} 1 {t_light+165.12n} 1 {t_light+165.14n} 0
+ {t_light+181.4n} 0 {t_light+181.42n} 1 {t_light+181.52n} 1 {t_light+181.54n} 0
+ {t_light+221.4n} 0 {t_light+221.42n} 1 {t_light+221.52n} 1 {t_light+221.54n} 0)
vtrig3 trig3 0 pwl(0 0 {t_light+1.6n} 0 {t_light+1.62n} 1 {t_light+1.72n} 1 {t_light+1.74n} 0
+ {t_light+48n} 0 {t_light+48.02n} 1 {t_light+48.12n} 1 {t_light+48.14n} 0
+ {t_light+88.9n} 0 {t_light+88.92n} 1 {t_light+89.02n} 1 {t_light+89.04n} 0
+ {t_light+123.4n} 0 {t_light+123.42n} 1 {t_light+123.52n} 1 {t_light+123.54n} 0
+ {t_light+143.6n} 0 {t_light+143.62n} 1 {t_light+143.72n} 1 {t_light+143.74n} 0
+ {t_light+167n} 0 {t_light+167.02n} 1 {t_light+167.12n} 1 {t_light+167.14n} 0
+ {t_light+181.6n} 0 {t_light+181.62n} 1 {t_light+181.72n} 1 {t_light+181.74n} 0
+ {t_light+221.6n} 0 {t_light+221.62n} 1 {t_light+221.72n} 1 {t_light+221.74n} 0)

.control
set num_threads=1
set xtrtol=7
save bit hit0 hit1 hit2 hit3 dout0 dout1 dout2 dout3 trig0 vq vdd i(vdd)
+ xdut.xchannel0.rch_b xdut.xchannel1.rch_b xdut.xchannel2.rch_b xdut.xchannel3.rch_b
+ xdut.xchannel0.qn xdut.xchannel1.qn xdut.xchannel2.qn xdut.xchannel3.qn
let stop = light_at + 255n
set stop = "$&stop"
tran 0.2n $stop

* EXPECTED
* Bit n is read 10 ns after the boundary that ends it.
let sample_at = light_at + 30n + 20n*vector(12)
compose expect_bit values 1 0 1 0 1 0 0 1 0 1 0 1
compose expect_hit0 values 1 1 1 0 1 1 0 1 0 1 0 1
compose expect_hit1 values 1 1 1 0 1 0 1 1 0 1 0 1
compose expect_hit2 values 1 1 1 0 1 0 1 1 1 1 0 1
compose expect_hit3 values 1 0 1 0 1 0 1 1 1 1 0 1
compose expect_counts values 8 8 9 8
.endc
.include top_check.sp
.end
