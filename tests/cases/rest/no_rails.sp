* Toy rest template
* rest: state armed qn_on=0
.end
