* Toy rest template
* rest: rails vdd vq vmid
* rest: state armed qn_on=0 rch_on=0
* rest: state quench qn_on=1 rch_on=0
* rest: expect armed cath high
* rest: expect quench keep high
vdd vdd 0 {vdd}
.end
