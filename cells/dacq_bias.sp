.subckt dacq_bias IBIAS IB0 IB1 IB2 IB3 VDD VSS

* INPUT MIRROR
xmin IBIAS IBIAS VSS VSS sg13_hv_nmos w=6u l=10u ng=1         $ same unit as the channel diodes
xmfold pgate IBIAS VSS VSS sg13_hv_nmos w=6u l=10u ng=1
xmpd pgate pgate VDD VDD sg13_hv_pmos w=6u l=6u ng=1           $ 36 um2, about 6 mV of channel threshold error

* CHANNEL CURRENTS
xmp0 IB0 pgate VDD VDD sg13_hv_pmos w=6u l=6u ng=1
xmp1 IB1 pgate VDD VDD sg13_hv_pmos w=6u l=6u ng=1
xmp2 IB2 pgate VDD VDD sg13_hv_pmos w=6u l=6u ng=1
xmp3 IB3 pgate VDD VDD sg13_hv_pmos w=6u l=6u ng=1
.ends
