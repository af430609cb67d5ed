* One channel with its bias block, as the level above loads it
xbias ibias ib0 ib1 ib2 ib3 vdd 0 dacq_bias
* The other three channels' bias diodes, so no mirror output is left floating
xload1 ib1 ib1 0 0 sg13_hv_nmos w=6u l=10u
xload2 ib2 ib2 0 0 sg13_hv_nmos w=6u l=10u
xload3 ib3 ib3 0 0 sg13_hv_nmos w=6u l=10u
xdut cath vq vdd vddd 0 ib0 dout dacq_channel
cdout dout 0 10f                                             $ logic input and route
