* SUPPLIES
* Power-up from 0 V, so the start needs no operating point of the armed circuit.
* VDD leads VQ by 1 ns, which keeps VQ under 2 VDD + 0.3 V through the ramps.
vdd vdd 0 pwl(0 0 4n {vdd})
vq vq 0 pwl(0 0 1n 0 5n {vq})
vddd vddd 0 pwl(0 0 4n {vddd})
ibias vdd ibias pwl(0 0 4n {20u*ib_on})
rbias ibias 0 10meg                                          $ output resistance of the bias source
cbias ibias 0 1p                                             $ pad and ESD
