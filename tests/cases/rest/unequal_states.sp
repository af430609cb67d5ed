* Toy rest template
* rest: rails vdd vq vmid
* rest: state armed qn_on=0
* rest: state quench rch_on=1
.end
