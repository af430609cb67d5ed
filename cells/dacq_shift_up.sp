.subckt dacq_shift_up RCH QN RCH_B QP VQ VDD VSS VMID

* RECHARGE PATH
* rch_lo is the node the kick pulls down as RCH rises, so the chain starts there,
* with a first inverter that trips high because rch_lo rests near 4.6 V.
xrch RCH rch_hi rch_lo VQ VDD VSS VMID dacq_upshift
xrb1 rb1 rch_lo VQ VQ sg13_hv_pmos w=8u l=0.4u ng=1
xrb2 rb1 rch_lo VDD VSS sg13_hv_nmos w=1u l=0.9u ng=1
xrb3 rb2 rb1 VQ VQ sg13_hv_pmos w=6u l=0.4u ng=1
xrb4 rb2 rb1 VDD VSS sg13_hv_nmos w=3u l=0.45u ng=1
xrb5 rb3 rb2 VQ VQ sg13_hv_pmos w=24u l=0.4u ng=3
xrb6 rb3 rb2 VDD VSS sg13_hv_nmos w=12u l=0.45u ng=2
xrb7 RCH_B rb3 VQ VQ sg13_hv_pmos w=60u l=0.4u ng=6          $ M2 gate, about 0.3 pF
xrb8 RCH_B rb3 VDD VSS sg13_hv_nmos w=30u l=0.45u ng=3

* QUENCH PATH
xqn QN qn_hi qn_lo VQ VDD VSS VMID dacq_upshift
xqp1 QP qn_lo VQ VQ sg13_hv_pmos w=2u l=0.4u ng=1
xqp2 QP qn_lo VDD VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends

.subckt dacq_upshift IN OUT OUT_B VQ VDD VSS VMID

* CORE INPUTS
xinv1 in_b IN VDD VDD sg13_hv_pmos w=8u l=0.4u ng=1
xinv2 in_b IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
xinv3 in_bb in_b VDD VDD sg13_hv_pmos w=12u l=0.4u ng=2
xinv4 in_bb in_b VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1

* EDGE KICKS
* Each edge is coupled straight onto the latch, which flips it at once and drags
* the branch's middle node down with it. Without the kick that node starts at VQ
* while the inner node has already fallen to VMID - Vtn, about 4.1 V across the
* NMOS cascode.
xkick_a in_b OUT_B cap_cmim w=6u l=6u
xkick_b in_bb OUT cap_cmim w=6u l=6u

* PULL-DOWN BRANCHES
* The PMOS cascode stops a latch node near 4.6 V. The PMOS on each inner node
* keeps it at VDD while its switch is off.
xsa na in_bb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xka na in_bb VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xna ma VMID na VSS sg13_hv_nmos w=4u l=0.45u ng=1
xpa ma VMID OUT_B VQ sg13_hv_pmos w=4u l=0.4u ng=1

xsb nb in_b VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xkb nb in_b VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xnb mb VMID nb VSS sg13_hv_nmos w=4u l=0.45u ng=1
xpb mb VMID OUT VQ sg13_hv_pmos w=4u l=0.4u ng=1

* UPPER LATCH
* Full latch with starved NMOS, so it trips high and a node held near 4.6 V by
* its branch still reads low. The NMOS then finish the low node to VDD.
xla OUT_B OUT VQ VQ sg13_hv_pmos w=1u l=0.4u ng=1
xlb OUT_B OUT VDD VSS sg13_hv_nmos w=0.4u l=1.5u ng=1
xlc OUT OUT_B VQ VQ sg13_hv_pmos w=1u l=0.4u ng=1
xld OUT OUT_B VDD VSS sg13_hv_nmos w=0.4u l=1.5u ng=1
.ends
