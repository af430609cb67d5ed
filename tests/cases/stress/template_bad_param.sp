* Template with a supply that ngspice can't evaluate
Vdd vdd 0 {vdd_missing}
Vq vq 0 {vq}
Vlogic vlogic 0 {vddd}
xdut trig nq vdd vq toy_chain
