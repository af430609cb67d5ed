* SPAD with pad, series resistance and a triggered avalanche
.subckt dacq_spad CATH ANODE TRIG params: vbd=20 cj=0.5p cpad=0.5p rs=1k rsc=200 ilatch=100u

* PAD AND JUNCTION
cpad CATH 0 {cpad}
rs CATH junction {rs}
cj junction ANODE {cj}

* AVALANCHE STATE
* lat is a bistable node: a trigger above breakdown sets it, and it holds while the
* avalanche current stays above the latching current.
clat lat 0 10f
blat 0 lat i = 1m*((((v(TRIG) > 0.5) && (v(junction, ANODE) > vbd)) || ((v(lat) > 0.5) && (v(avalanche) > ilatch))) ? 1 - v(lat) : -v(lat))
rbuild lat build 90k
cbuild build 0 1f

* AVALANCHE CURRENT
* build follows lat with a 90 ps time constant, so the current rises over about 200 ps.
bav junction ANODE i = v(build) * max(v(junction, ANODE) - vbd, 0) / rsc
bsense avalanche 0 v = v(build) * max(v(junction, ANODE) - vbd, 0) / rsc
.ends
