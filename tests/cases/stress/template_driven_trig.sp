* Template that drives the trigger itself
Vdd vdd 0 {vdd}
Vq vq 0 {vq}
Vspad trig 0 0
xdut trig nq vdd vq toy_chain
