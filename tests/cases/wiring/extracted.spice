* two cells, only the first one counts
.subckt dacq_channel A B VSS
M1 A B VSS VSS sg13_hv_nmos w=1u l=0.45u
C1 A VSS 12.5f
C2 A B 2.5F
C3 B VSS 0.005p
.ends
.subckt dacq_bias X VSS
C1 X VSS 100f
.ends
