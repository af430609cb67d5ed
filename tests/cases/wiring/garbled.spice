.subckt dacq_channel A VSS
C1 A VSS twelve
.ends
