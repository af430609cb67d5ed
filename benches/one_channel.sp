.include supplies.sp
xbias ibias ib0 ib1 ib2 ib3 vdd 0 dacq_bias
* The other three channels' bias diodes, so no mirror output is left floating
xload1 ib1 ib1 0 0 sg13_hv_nmos w=6u l=10u
xload2 ib2 ib2 0 0 sg13_hv_nmos w=6u l=10u
xload3 ib3 ib3 0 0 sg13_hv_nmos w=6u l=10u
xdut cath vq vdd vddd 0 ib0 dout dacq_channel
cdout dout 0 10f                                             $ logic input and route

* BIAS START
* The mirror gates carry about 5 pF on 20 uA and would take 800 ns to come up
* from 0 V. They start at their settled level instead. The supplies are still
* 0 V at the start, so the operating point is all nodes at ground but these.
.ic v(ibias)={1.41*ib_on} v(ib0)={1.41*ib_on} v(ib1)={1.41*ib_on} v(ib2)={1.41*ib_on} v(ib3)={1.41*ib_on}
