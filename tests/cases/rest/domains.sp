* Toy domain template
* rest: rails vdd vq vmid
* rest: state only on=1
vdd vdd 0 {vdd}
vq vq 0 {vq}
vmid vmid 0 {vq/2}
vin in 0 {on*vdd}
xdut in out vq vdd 0 vmid toy_shift
.end
