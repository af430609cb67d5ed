* Toy stress template
* stress: window nq
Vdd vdd 0 {vdd}
Vq vq 0 {vq}
Vlogic vlogic 0 {vddd}
Rtrig trig 0 1meg
xdut trig nq vdd vq toy_chain
Rload nq 0 1meg
.end
