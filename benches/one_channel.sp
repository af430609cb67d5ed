.include supplies.sp
.include channel_fixture.sp

* BIAS START
* The mirror gates carry about 5 pF on 20 uA and would take 800 ns to come up
* from 0 V. They start at their settled level instead. The supplies are still
* 0 V at the start, so the operating point is all nodes at ground but these.
.ic v(ibias)={1.41*ib_on} v(ib0)={1.41*ib_on} v(ib1)={1.41*ib_on} v(ib2)={1.41*ib_on} v(ib3)={1.41*ib_on}
