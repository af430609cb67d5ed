.include dacq_channel.sp

.subckt dacq_top CATH0 CATH1 CATH2 CATH3 VQ VDD VDDD VSS IBIAS KSEL0 KSEL1 DOUT0 DOUT1 DOUT2 DOUT3

* BIAS AND PINS
xbias IBIAS ib0 ib1 ib2 ib3 VDD VSS dacq_bias
xksel KSEL0 KSEL1 VSS dacq_ksel

* CHANNELS
xchannel0 CATH0 VQ VDD VDDD VSS ib0 DOUT0 dacq_channel
xchannel1 CATH1 VQ VDD VDDD VSS ib1 DOUT1 dacq_channel
xchannel2 CATH2 VQ VDD VDDD VSS ib2 DOUT2 dacq_channel
xchannel3 CATH3 VQ VDD VDDD VSS ib3 DOUT3 dacq_channel
.ends
