.subckt dacq_shift_up RCH QN RCH_B QP RCH_UP VQ VDD VSS VMID

* RECHARGE PATH
* Both latch nodes are kicked as RCH rises, so the M2 driver takes rch_hi and its
* three stages, and the keeper release takes rch_lo.
xrch RCH rch_hi rch_lo VQ VDD VSS VMID dacq_upshift
xrb3 rb2 rch_hi VQ VQ sg13_hv_pmos w=4u l=0.4u ng=1
xrb4 rb2 rch_hi VDD VSS sg13_hv_nmos w=8u l=0.45u ng=1
xrb5 rb3 rb2 VQ VQ sg13_hv_pmos w=24u l=0.4u ng=3
xrb6 rb3 rb2 VDD VSS sg13_hv_nmos w=12u l=0.45u ng=2
xrb7 RCH_B rb3 VQ VQ sg13_hv_pmos w=60u l=0.4u ng=6          $ M2 gate, about 0.3 pF
xrb8 RCH_B rb3 VDD VSS sg13_hv_nmos w=60u l=0.45u ng=6          $ as wide as the PMOS, body effect weakens it

* KEEPER RELEASE
* RCH_UP rises with the latch, three stages ahead of RCH_B, so the keepers let go
* before M2 closes. It falls only once RCH_B is back up, so on a re-quench the keepers
* wait for M2 to open.
xru1 RCH_UP rch_lo VQ VQ sg13_hv_pmos w=6u l=0.4u ng=1
xru2 RCH_UP RCH_B VQ VQ sg13_hv_pmos w=1u l=0.4u ng=1
xru3 RCH_UP rch_lo ru_m VSS sg13_hv_nmos w=2u l=0.45u ng=1
xru4 ru_m RCH_B VDD VSS sg13_hv_nmos w=2u l=0.45u ng=1
xru5 ru_m RCH_B VQ VQ sg13_hv_pmos w=0.3u l=0.4u ng=1            $ holds ru_m while xru4 is off

* QUENCH PATH
xqn QN qn_hi qn_lo VQ VDD VSS VMID dacq_upshift
xqp1 QP qn_lo VQ VQ sg13_hv_pmos w=2u l=0.4u ng=1
xqp2 QP qn_lo VDD VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ QP falling releases the keepers, which M2 must wait for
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
