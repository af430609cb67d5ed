.subckt dacq_ksel KSEL0 KSEL1 VSS

* PULL-DOWNS
* About 200 kOhm, so an open pin reads 0 and a driven one costs under 10 uA
xr0 KSEL0 VSS VSS rhigh w=0.5u l=73u
xr1 KSEL1 VSS VSS rhigh w=0.5u l=73u
.ends
