.subckt dacq_stack CATH VQ VDD VSS VMID VBR QN PRE KEEP RCH_B

* ACTIVE RESISTOR
* Long and narrow, so its saturated current stays under half the SPAD latching current
xm1 na VBR VQ VQ sg13_hv_pmos w=0.6u l=6u ng=1
xm3a CATH VMID na VQ sg13_hv_pmos w=1u l=0.4u ng=1         $ carries M1 current only

* RECHARGE SWITCH
xm2 nr RCH_B VQ VQ sg13_hv_pmos w=150u l=0.4u ng=15        $ about 32 ohm with M3r; wider costs power at typical
xm3r CATH VMID nr VQ sg13_hv_pmos w=150u l=0.4u ng=15
* M2 turning off couples part of its gate charge into the cathode, which only
* M1 would drain, over about 100 ns. An inverted copy of RCH_B takes the same charge out.
xm2c1 rch_n RCH_B VQ VQ sg13_hv_pmos w=2u l=0.4u ng=1
xm2c2 rch_n RCH_B VDD VSS sg13_hv_nmos w=4u l=0.45u ng=1          $ wide, holds rch_n at VDD while the keeper drags nr down
xm2c3 rch_n nr cap_cmim w=6.1u l=6.1u

* QUENCH SWITCH
* M5 is staged: the small half follows QN at once, the large half follows two
* inverters later, so NQ cannot fall faster than the cathode behind M4.
xm4 CATH VMID nq VSS sg13_hv_nmos w=40u l=0.45u ng=4       $ twice M5, keeps M4 drain-source under 4 V
xm5a nq QN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1           $ current-limited first step, NQ stays near VMID - Vtn
xm5b nq qn_late VSS VSS sg13_hv_nmos w=18u l=0.45u ng=2
* qn_mid falls slowly and rises fast, so M5b closes late and opens at once.
* The starving device sits below a short switch and has its gate on VDD, so QN's edge
* reaches qn_mid through a small gate only and cannot lift it over VDD.
xm5d1 qn_mid QN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xm5d2 qn_mid QN qn_starve VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xm5d5 qn_starve VDD VSS VSS sg13_hv_nmos w=0.5u l=3u ng=1       $ starved pull-down, about 0.5 ns
xm5d3 qn_late qn_mid VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2
xm5d4 qn_late qn_mid VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1

* NQ KEEPER AND PRE-CHARGE
xm6 nq QN VDD VDD sg13_hv_pmos w=1u l=0.8u ng=1            $ weak, holds NQ at VDD between events
xm7 nq pre_b VDD VDD sg13_hv_pmos w=60u l=0.4u ng=6        $ lifts the cathode to VMID - Vtn through M4 within 0.3 ns
xm7d1 pre_b PRE VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1          $ slow rise, so M7 lets go of NQ without kicking it over VDD
xm7d2 pre_b PRE VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1

* UPPER KEEPERS
* Sources on VDD and bulks on the substrate, so the threshold carries 3.3 V of back bias
xm8 na KEEP VDD VSS sg13_hv_nmos w=1u l=0.45u ng=1             $ small, its gate edge kicks NA, which carries only M1's current
xm9 nr KEEP VDD VSS sg13_hv_nmos w=4u l=0.45u ng=1
.ends
