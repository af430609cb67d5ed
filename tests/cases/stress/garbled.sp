* Unbalanced brace in a parameter
.subckt stress_pair D1 G1 D2 S2 G2 B
xma D1 G1 0 B sg13_hv_nmos w={1u l=0.45u
xmb D2 G2 S2 B sg13_hv_pmos w=1u l=0.4u
.ends stress_pair
