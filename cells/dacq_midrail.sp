.subckt dacq_midrail VQ VSS VMID

* DIVIDER
* Two equal rhigh strings, so only their ratio sets VMID. About 600 kOhm in all.
xrtop VQ VMID VSS rhigh w=0.5u l=110u
xrbot VMID VSS VSS rhigh w=0.5u l=110u

* DECOUPLING
* Split between VQ and VSS, so VMID follows VQ/2 through ramps and kicks
xctop VQ VMID cap_cmim w=58u l=58u
xcbot VMID VSS cap_cmim w=58u l=58u
.ends
