* Stand-in for the kit header, with level-1 models behind the kit's MOS names
.param vdd=3.3 vq=6.6 vddd=1.2
.model toy_n nmos level=1 vto=0.5 kp=100u lambda=0.02 cgso=0.3n cgdo=0.3n cj=1m
.model toy_p pmos level=1 vto=-0.5 kp=40u lambda=0.02 cgso=0.3n cgdo=0.3n cj=1m

.subckt sg13_hv_nmos d g s b w=1u l=0.45u ng=1 m=1
M0 d g s b toy_n w={w} l={l}
.ends

.subckt sg13_hv_pmos d g s b w=1u l=0.4u ng=1 m=1
M0 d g s b toy_p w={w} l={l}
.ends
