* Toy rest template
* rest: rails vdd vq vmid
* rest: state armed qn_on=0
* rest: expect recharge cath high
.end
