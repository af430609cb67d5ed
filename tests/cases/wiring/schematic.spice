.subckt dacq_channel A B VSS
M1 A B VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends
