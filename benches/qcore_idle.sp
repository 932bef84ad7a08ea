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
* code 0 and vctrl = vdd/2, en held low
.param code      = 0
.param vctrl_set = {vdd/2}

vsup      vsupply 0      {vdd}
ven       en_src  0      0

.include benches/pin_sources.inc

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
