* Template with an analysis of its own
Vdd vdd 0 {vdd}
xdut trig nq vdd vq toy_chain
.tran 1n 100n
