.subckt dacq_shift_dn DET_HI DET VQ VDD VSS VMID

* UPPER TIMING
* Branch A lets go on u1, three stages ahead of the kick that lowers da. Branch B
* lets go on DET_HI and db is kicked down from u1, one stage later, so a detection
* reaches DET without waiting for the chain. Each branch closes on u6 or u7, well
* after the kick that lifts its latch node.
xu1p u1 DET_HI VQ VQ sg13_hv_pmos w=12u l=0.4u ng=2 $ drives the db kick
xu1n u1 DET_HI VDD VSS sg13_hv_nmos w=12u l=0.45u ng=2
xu2p u2 u1 VQ VQ sg13_hv_pmos w=6u l=0.4u ng=1
xu2n u2 u1 VDD VSS sg13_hv_nmos w=2u l=0.45u ng=1
xu3p u3 u2 VQ VQ sg13_hv_pmos w=8u l=0.4u ng=1
xu3n u3 u2 VDD VSS sg13_hv_nmos w=6u l=0.45u ng=1
xu4p u4 u3 VQ VQ sg13_hv_pmos w=8u l=0.4u ng=1
xu4n u4 u3 VDD VSS sg13_hv_nmos w=4u l=0.45u ng=1
xu5p u5 u4 VQ VQ sg13_hv_pmos w=2u l=0.4u ng=1
xu5n u5 u4 VDD VSS sg13_hv_nmos w=1u l=0.45u ng=1
xu6p u6 u5 VQ VQ sg13_hv_pmos w=2u l=0.4u ng=1
xu6n u6 u5 VDD VSS sg13_hv_nmos w=1u l=0.45u ng=1
xu7p u7 u6 VQ VQ sg13_hv_pmos w=2u l=0.4u ng=1
xu7n u7 u6 VDD VSS sg13_hv_nmos w=1u l=0.45u ng=1

* EDGE KICKS
* Large, because at the end of the power-up a smaller kick left the latch near
* its trip point while the branch pulled the middle node to VQ.
xkick_a u4 kick_a cap_cmim w=10u l=10u
xkick_b u1 kick_b cap_cmim w=10u l=10u

* Each kick reaches its latch node through an NMOS gated by VDD, so a rising kick
* stops at VDD - Vtn and the latch finishes it. The PMOS diodes hold each plate under
* VDD + |Vtp|, because a plate left high by the VQ ramp would blunt the next falling kick.
xlimit_a da VDD kick_a VSS sg13_hv_nmos w=2u l=0.45u ng=1
xlimit_b db VDD kick_b VSS sg13_hv_nmos w=4u l=0.45u ng=1
xclamp_a VDD VDD kick_a VDD sg13_hv_pmos w=4u l=0.4u ng=1
xclamp_b VDD VDD kick_b VDD sg13_hv_pmos w=4u l=0.4u ng=1

* The bleeder holds kick_b where xlimit_b just conducts. Left to the subthreshold
* current of xlimit_b alone, the plate rose about 75 mV a decade of idle time, and a
* photon after a long rest spent its kick bringing it back down. kick_a rests on da
* at 0 V through xlimit_a and needs none.
xbleed_b kick_b VDD VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1 $ 3 to 7 uA

* PULL-UP BRANCHES
* Each switch is a NOR of an early and a late input, and each inner node is
* kept at VDD by the matching pair of NMOS.
xsa1 pa u1 sa VQ sg13_hv_pmos w=8u l=0.4u ng=1
xsa2 sa u7 VQ VQ sg13_hv_pmos w=8u l=0.4u ng=1
xsa3 sa u2 VQ VQ sg13_hv_pmos w=0.3u l=0.4u ng=1            $ holds sa while xsa1 is off
xka1 pa u1 VDD VSS sg13_hv_nmos w=4u l=0.45u ng=1
xka2 pa u7 VDD VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpa ma VMID pa VQ sg13_hv_pmos w=6u l=0.4u ng=1
xna ma VMID da VSS sg13_hv_nmos w=4u l=0.45u ng=1

xsb1 pb DET_HI sb VQ sg13_hv_pmos w=5u l=0.4u ng=1 $ small, because DET_HI rising couples pb over VQ
xsb2 sb u6 VQ VQ sg13_hv_pmos w=8u l=0.4u ng=1
xsb3 sb u1 VQ VQ sg13_hv_pmos w=0.3u l=0.4u ng=1            $ holds sb while xsb1 is off
xkb1 pb DET_HI VDD VSS sg13_hv_nmos w=4u l=0.45u ng=1
xkb2 pb u6 VDD VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpb mb VMID pb VQ sg13_hv_pmos w=6u l=0.4u ng=1
xnb mb VMID db VSS sg13_hv_nmos w=4u l=0.45u ng=1

* CORE LATCH
xla da db VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1 $ strong, finishes each limited rising kick and brings the latch up with DET high
xlb da db VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1            $ weak, so a branch can flip it
xlc db da VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1
xld db da VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* OUTPUT
* DET is taken from db with one inverter, because the falling kick pulls db down at once.
xo1 DET db VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2 $ DET carries about 25 fF of wire to the hold-off
xo2 DET db VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1
.ends
