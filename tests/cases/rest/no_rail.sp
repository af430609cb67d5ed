* Toy template with a node that reaches no rail
* rest: rails vdd vq vmid
* rest: state only on=1
vdd vdd 0 {vdd}
vq vq 0 {vq}
vmid vmid 0 {vq/2}
xlost lost vdd lost2 0 sg13_hv_nmos w=1u l=0.45u
.end
