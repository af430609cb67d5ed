.subckt dacq_channel CATH VQ VDD VDDD VSS IB DOUT

* BLOCKS
xmidrail VQ VSS vmid dacq_midrail
xstack CATH VQ VDD VSS vmid vmid qn pre keep rch_b dacq_stack
xcomparator CATH VQ VDD VSS vmid IB rch_b qp det_hi det keep dacq_comparator
xshift_dn det_hi det VQ VDD VSS vmid dacq_shift_dn
xshift_up rch qb rch_b qp VQ VDD VSS vmid dacq_shift_up
xholdoff det IB VDD VSS VDDD qn qb pre rch DOUT dacq_holdoff

.ends
