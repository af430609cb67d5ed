.subckt dacq_shift_up RCH QB RCH_B QP VQ VDD VSS VMID

* RECHARGE PATH
* rch_lo is kicked down as RCH rises, so the chain starts there.
xrch RCH rch_hi rch_lo VQ VDD VSS VMID dacq_upshift
xrb1 rb1 rch_lo VQ VQ sg13_hv_pmos w=2u l=0.4u ng=1
xrb2 rb1 rch_lo VDD VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ wide, so a latch node that lags the VQ ramp at power-up still reads as high
xrb3 rb2 rb1 VQ VQ sg13_hv_pmos w=6u l=0.4u ng=1
xrb4 rb2 rb1 VDD VSS sg13_hv_nmos w=4u l=0.45u ng=1
xrb5 rb3 rb2 VQ VQ sg13_hv_pmos w=24u l=0.4u ng=3
xrb6 rb3 rb2 VDD VSS sg13_hv_nmos w=12u l=0.45u ng=2
xrb7 RCH_B rb3 VQ VQ sg13_hv_pmos w=60u l=0.4u ng=6          $ M2 gate, about 0.3 pF
xrb8 RCH_B rb3 VDD VSS sg13_hv_nmos w=60u l=0.45u ng=6          $ as wide as the PMOS, body effect weakens it

* QUENCH PATH
* QB is the quench state inverted, a stage ahead of QN, so QP comes from qn_hi.
xqn QB qn_hi qn_lo VQ VDD VSS VMID dacq_upshift
xqp1 QP qn_hi VQ VQ sg13_hv_pmos w=2u l=0.4u ng=1
xqp2 QP qn_hi VDD VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ QP falling releases the keepers, which M2 must wait for
.ends

.subckt dacq_upshift IN OUT OUT_B VQ VDD VSS VMID

* CORE TIMING
* Each branch lets go on IN or s1, three stages ahead of the kick that lifts its
* latch node, and closes on s6 or s7, three stages after the kick that lowers it.
xs1p s1 IN VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
xs1n s1 IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xs2p s2 s1 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
xs2n s2 s1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xs3p s3 s2 VDD VDD sg13_hv_pmos w=8u l=0.4u ng=1
xs3n s3 s2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
xs4p s4 s3 VDD VDD sg13_hv_pmos w=8u l=0.4u ng=1
xs4n s4 s3 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
xs5p s5 s4 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xs5n s5 s4 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xs6p s6 s5 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xs6n s6 s5 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xs7p s7 s6 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xs7n s7 s6 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* EDGE KICKS
* Sized so that a kick carries a latch node well past the other side's trip point
xkick_a s3 OUT_B cap_cmim w=8u l=8u
xkick_b s4 OUT cap_cmim w=8u l=8u

* PULL-DOWN BRANCHES
* Each switch is a NAND of an early and a late input, and each inner node is
* kept at VDD by the matching pair of PMOS.
xsa1 na IN sa VSS sg13_hv_nmos w=4u l=0.45u ng=1
xsa2 sa s6 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
xsa3 sa s1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1          $ holds sa while xsa1 is off
xka1 na IN VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
xka2 na s6 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xna ma VMID na VSS sg13_hv_nmos w=4u l=0.45u ng=1
xpa ma VMID OUT_B VQ sg13_hv_pmos w=8u l=0.4u ng=1          $ wide, little overdrive left near VMID + Vtp

xsb1 nb s1 sb VSS sg13_hv_nmos w=4u l=0.45u ng=1
xsb2 sb s7 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
xsb3 sb s2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1          $ holds sb while xsb1 is off
xkb1 nb s1 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
xkb2 nb s7 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xnb mb VMID nb VSS sg13_hv_nmos w=4u l=0.45u ng=1
xpb mb VMID OUT VQ sg13_hv_pmos w=8u l=0.4u ng=1

* UPPER LATCH
xla OUT_B OUT VQ VQ sg13_hv_pmos w=1u l=0.4u ng=1
xlb OUT_B OUT VDD VSS sg13_hv_nmos w=1u l=0.45u ng=1
xlc OUT OUT_B VQ VQ sg13_hv_pmos w=1u l=0.4u ng=1
xld OUT OUT_B VDD VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends
