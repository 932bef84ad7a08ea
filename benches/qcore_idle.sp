rumba-quad qcore supply current while disabled
* ==============================================================================
* qcore_idle.sp    qcore alone with en low, mean supply current
* ==============================================================================
* The current is taken from a transient, because a failed operating point
* would pass silently. The source leads close through the coil models, so the
* footers see the same DC path as in the macro.

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include spice/coil.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsup      vsupply 0      {vdd}
rsup      vsupply vdd    1

ven       en_src  0      0
ren       en_src  en     1k

vb1       b1_src  0      0
rb1       b1_src  b1     1k
vb0       b0_src  0      0
rb0       b0_src  b0     1k

* vctrl through the loop filter
vvc       vc_src  0      {vdd/2}
rvc       vc_src  vctrl  10k
cvc       vctrl   0      20p

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut      ip in qp qn spi sni spq snq footi footq vctrl b1 b0 en ena vdd 0  qcore

* transformers as in the macro
xcoila    ip in spq vdd footq snq         coil
xcoilb    qp qn vdd spi sni footi         coil

* ------------------------------------------------------------------------------
* Save and control
* ------------------------------------------------------------------------------
.save i(vsup)

.control
tran 1n 1u 0 1n
meas tran idd_avg avg i(vsup) from=500n to=1u
let i_ua = -idd_avg * 1e6
echo "i_ua = $&i_ua"
.endc

.end
