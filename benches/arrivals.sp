DACQ arrivals: seeded Poisson arrivals on one channel
.include spad.sp
.include ../cells/dacq_channel.sp

* stress: window xdut.rch
* stress: from 5n
.param ib_on=1
.include one_channel.sp
xspad cath anode trig dacq_spad
vanode anode 0 {vq-24}
