* Two-level toy netlist for the stress command
.global vlogic

.subckt toy_inverter IN OUT VHI VLO params: wn=1u wp=1u lp=0.4u
XMP OUT IN VHI VHI sg13_hv_pmos w={wp} l={lp}
XMN OUT IN VLO VLO sg13_hv_nmos w={wn} l=0.45u
.ends toy_inverter

.subckt toy_bias VQ VDD
* gate at the quench rail over the logic rail
xgate vlogic VQ vlogic 0 sg13_hv_nmos w=1u l=1u
* drain at the quench rail, source at ground, gate at mid-rail
mdrain VQ VDD gnd VQ toy_p w=1u l=1u
.ends toy_bias

.subckt toy_chain TRIG NQ VDD VQ
xfirst TRIG MID VDD 0 toy_inverter wn=200u wp=1u lp=4u
Cmid MID 0 100f
xsecond MID NQ VDD gnd toy_inverter
+ wn=2u wp=4u   $ stronger second stage
Cnq NQ 0 10f ; output load
xbias VQ VDD toy_bias
.ends toy_chain
