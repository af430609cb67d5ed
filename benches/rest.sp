DACQ rest: the channel's stacked blocks at rest in each sequencer state
.include spad.sp

* rest: rails vdd vq vmid
* rest: state armed qn_on=0 pre_on=0 rch_on=0 det_on=0 set_on=0
* rest: state quench qn_on=1 pre_on=0 rch_on=0 det_on=1 set_on=1
* rest: state recharge qn_on=0 pre_on=0 rch_on=1 det_on=0 set_on=0
* rest: expect armed cath high
* rest: expect armed det_hi low
* rest: expect armed keep low
* rest: expect armed rch_b high
* rest: expect quench cath low
* rest: expect quench det_hi high
* rest: expect quench keep high
* rest: expect quench qp high
* rest: expect recharge cath high
* rest: expect recharge rch_b low
* rest: expect recharge keep low

* LEAKAGE
* Any node that no device holds is pulled to ground through 1 GOhm, about a
* nanoampere, so it shows up out of its domain instead of resting where the
* solver last left it.
.option rshunt=1e9

* SUPPLIES
vdd vdd 0 {vdd}
vq vq 0 {vq}
ibias vdd ibias 20u
xbias ibias ib0 ib1 ib2 ib3 vdd 0 dacq_bias
xload0 ib0 ib0 0 0 sg13_hv_nmos w=6u l=10u                    $ the hold-off's bias unit
xload1 ib1 ib1 0 0 sg13_hv_nmos w=6u l=10u
xload2 ib2 ib2 0 0 sg13_hv_nmos w=6u l=10u
xload3 ib3 ib3 0 0 sg13_hv_nmos w=6u l=10u

* CHANNEL
* The blocks of dacq_channel with the hold-off left out. The hold-off lies in
* the core domain, where no node can leave 0 V to VDD at rest, so sources on
* QN, PRE and RCH set the sequencer state instead of its ramp.
xmidrail vq 0 vmid dacq_midrail
xstack cath vq vdd 0 vmid vmid qn pre keep rch_b dacq_stack
xcomparator cath vq vdd 0 vmid ib0 rch_b qp det_hi det keep dacq_comparator
xshift_dn det_hi det vq vdd 0 vmid dacq_shift_dn
xshift_up rch qb rch_b qp vq vdd 0 vmid dacq_shift_up
xspad cath anode trig dacq_spad
vanode anode 0 {vq-24}
vtrig trig 0 0

* SEQUENCER STATE
vqn qn 0 {qn_on*vdd}
vqb qb 0 {vdd-qn_on*vdd}
vpre pre 0 {pre_on*vdd}
vrch rch 0 {rch_on*vdd}

* LATCHES
* Pinned only to pick the state. The operating point is then solved with
* them free.
.ic v(xshift_dn.da)={det_on*vdd} v(xshift_dn.db)={vdd-det_on*vdd}
.ic v(xshift_up.rch_lo)={vq-rch_on*(vq-vdd)} v(xshift_up.rch_hi)={vdd+rch_on*(vq-vdd)}
.ic v(xshift_up.qn_hi)={vq-qn_on*(vq-vdd)} v(xshift_up.qn_lo)={vdd+qn_on*(vq-vdd)}
.ic v(xcomparator.post_quench)={vdd+set_on*(vq-vdd)} v(xcomparator.post_quench_b)={vq-set_on*(vq-vdd)}
.ic v(det_hi)={vdd+det_on*(vq-vdd)} v(keep)={vdd+det_on*(vq-vdd)} v(xcomparator.sense)={vq-det_on*(vq-vdd)}
.ic v(cath)={vq-det_on*vq} v(xspad.lat)=0
.end
