* Toy shifter for the domain classification
.subckt toy_shift IN OUT VQ VDD VSS VMID
xinp in_b IN VDD VDD sg13_hv_pmos w=1u l=0.4u
xinn in_b IN VSS VSS sg13_hv_nmos w=1u l=0.45u
xsw low in_b VSS VSS sg13_hv_nmos w=1u l=0.45u
xcasn mid VMID low VSS sg13_hv_nmos w=1u l=0.45u
xcasp mid VMID OUT VQ sg13_hv_pmos w=1u l=0.4u
xlp OUT out_b VQ VQ sg13_hv_pmos w=1u l=0.4u
xln OUT out_b VDD VSS sg13_hv_nmos w=1u l=0.45u
xref out_b VQ VSS rppd w=1u l=10u
xhold OUT out_b VDD VQ sg13_hv_pmos w=1u l=0.4u
xsplit span in_b VQ VSS sg13_hv_nmos w=1u l=0.45u
xspan span in_b VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends
