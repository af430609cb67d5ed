* A line that is no element
.subckt stress_pair D1 G1 D2 S2 G2 B
xma D1 G1 0 B sg13_hv_nmos w=1u l=0.45u
12 D2 G2 S2 B sg13_hv_pmos
.ends stress_pair
