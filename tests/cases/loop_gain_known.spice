* ==============================================================================
* loop_gain_known.spice    Ideal cells around a tank of known G, C and L
* ==============================================================================

* transconductors standing in for the pair
.subckt vccs_pfet d g s b gm=1m
g1 d s g s {gm}
.ends

.subckt vccs_nfet d g s b gm=1m
g1 d s g s {gm}
.ends

* 500 ohm and 1.6 pF across the tank, with a pair of 2 mS and 3 mS; the
* PMOS gate sits on its own node, as behind the coupling capacitor
.subckt crcore op on sp sn vbias vdd vss
XMp op pg sp vdd vccs_pfet gm=2m
Rc on pg 1
XMn on op sn vss vccs_nfet gm=3m
Rt op on 500
Ct op on 1.6p
.ends

.subckt varactor op on vctrl vdd vss
Rv vctrl vss 1meg
.ends

.subckt capbank op on b1 b0 vdd vss
Rb1 b1 vss 1meg
Rb0 b0 vss 1meg
.ends

.subckt buffer in out en vdd vss
Rout out vss 1meg
.ends

.subckt pbias vbias en vdd vss
Rbias vbias vss 1k
.ends

.subckt amploop ip in qp qn vbias en vdd vss
Rloop vbias vss 1g
.ends

.subckt enable en ena footi footq vdd vss
Rena ena vdd 1
Rfi footi vss 1
Rfq footq vss 1
.ends
