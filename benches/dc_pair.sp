rumba-quad bias decision: one DC-coupled core with its coil
* ==============================================================================
* dc_pair.sp    Operating point and start-up of the tail-less pair
* ==============================================================================
* The published topology: both devices diode-connected through the primary, so
* vdd and the two thresholds set the current. The tank capacitance of code 3 at
* vctrl 0.2 V is stood in for by an ideal 1.65 pF (1.75 pF less the devices'),
* and the other coil's secondaries sit in the source leads as in the macro.

.include spice/coil.spice

* ------------------------------------------------------------------------------
* Tail-less pair, sized for 1.8 mA per core at tt while oscillating
* ------------------------------------------------------------------------------
.subckt dc_pair op on sp sn vss vdd
XMp  op on sp vdd sky130_fd_pr__pfet_01v8     L=0.15 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XMn  on op sn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40  nf=8  ad=5.8  as=7.25  pd=42.32 ps=52.9
.ends dc_pair

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
vsup      vdd     0      {vdd}
xpair     op on sp sn 0 vdd              dc_pair
xown      op on nc1 nc2 nc3 nc4          coil
xother    pp pn vdd sp sn 0              coil
rnc1      nc1 0 1g
rnc2      nc2 0 1g
rnc3      nc3 0 1g
rnc4      nc4 0 1g
rpp       pp pn 1meg
rpg       pp 0  1meg
ctank     op on  1.65p

* 1 mA for 50 ps: about 30 mV across the tank
iseed     on op  pulse(0 1m 100p 10p 10p 50p 1)

.save v(op) v(on) i(vsup)

.control
op
let idc_ma = -i(vsup) * 1e3
echo "idc_ma = $&idc_ma"
tran 5p 60n 0 20p
let vd = v(op) - v(on)
meas tran iosc avg i(vsup) from=50n to=60n
meas tran swing_10 pp vd from=9n to=11n
meas tran swing_20 pp vd from=19n to=21n
meas tran swing_60 pp vd from=58n to=60n
let iosc_ma = -iosc * 1e3
echo "iosc_ma = $&iosc_ma"
echo "swing_10ns_v = $&swing_10"
echo "swing_20ns_v = $&swing_20"
echo "swing_60ns_v = $&swing_60"
.endc

.end
