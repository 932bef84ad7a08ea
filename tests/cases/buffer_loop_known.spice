* ==============================================================================
* buffer_loop_known.spice    Small-signal loop of known gain for Tian's probe
* ==============================================================================

* transconductor with a gate capacitance, standing in for a MOS
.subckt vccs_fet d g s b gm=1m cg=0.2p
gm1 d s g s {gm}
cgate g s {cg}
.ends

* inverting stage into 20k || 0.2p, fed back through 100k to a 1p coupling cap;
* an output stage of 2m into 1k, fed back through 50k to g2, which a 1p cap
* couples to an unloading copy of node a (1 S into 1 ohm), so neither loop
* loads the other
.subckt buffer in out en vdd vss
XA1 a gin vss vss vccs_fet gm=1m cg=0.2p
Ra a vss 20k
Ca a vss 0.2p
Rf a gin 100k
Cc gin in 1p
XA3 ab a vss vss vccs_fet gm=1 cg=0
Rab ab vss 1
XA2 out g2 vss vss vccs_fet gm=2m cg=0.1p
Rf2 out g2 50k
Cc2 g2 ab 1p
Rout out vss 1k
.ends
