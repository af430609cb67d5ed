* Kit MOS with three terminals
.subckt stress_pair D1 G1 D2 S2 G2 B
xma D1 G1 0 sg13_hv_nmos w=1u l=0.45u
.ends stress_pair
