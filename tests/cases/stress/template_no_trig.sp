* Template that leaves the trigger unconnected
Vdd vdd 0 {vdd}
Vq vq 0 {vq}
xdut spad nq vdd vq toy_chain
