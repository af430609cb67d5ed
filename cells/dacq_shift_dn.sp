.subckt dacq_shift_dn DET_HI DET VQ VDD VSS VMID

* UPPER INPUTS
xinv1 det_hi_b DET_HI VQ VQ sg13_hv_pmos w=4u l=0.4u ng=1
xinv2 det_hi_b DET_HI VDD VSS sg13_hv_nmos w=2u l=0.45u ng=1

xinv3 det_hi_bb det_hi_b VQ VQ sg13_hv_pmos w=4u l=0.4u ng=1
xinv4 det_hi_bb det_hi_b VDD VSS sg13_hv_nmos w=2u l=0.45u ng=1

* EDGE KICKS
* Each edge is coupled straight onto the core latch, which flips it at once and
* lifts the branch's middle node with it, so the PMOS cascode never sees its
* inner node at VMID + |Vtp| over a middle node still at 0 V.
xkick_a det_hi_bb da cap_cmim w=5u l=5u
xkick_b det_hi_b db cap_cmim w=5u l=5u

* PULL-UP BRANCHES
* The NMOS on each inner node keeps it at VDD while its switch is off.
xsa pa det_hi_b VQ VQ sg13_hv_pmos w=3u l=0.4u ng=1
xka pa det_hi_b VDD VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpa ma VMID pa VQ sg13_hv_pmos w=6u l=0.4u ng=1
xna ma VMID da VSS sg13_hv_nmos w=4u l=0.45u ng=1

xsb pb DET_HI VQ VQ sg13_hv_pmos w=3u l=0.4u ng=1
xkb pb DET_HI VDD VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpb mb VMID pb VQ sg13_hv_pmos w=6u l=0.4u ng=1
xnb mb VMID db VSS sg13_hv_nmos w=4u l=0.45u ng=1

* CORE LATCH
xla da db VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xlb da db VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1            $ weak, so a branch can flip it
xlc db da VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xld db da VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* OUTPUT
xo1 det_b da VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xo2 det_b da VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xo3 DET det_b VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1
xo4 DET det_b VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
.ends
