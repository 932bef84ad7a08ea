rumba-quad coupling between the tanks through both transformers
* ==============================================================================
* coupling.sp    Small-signal coupling at the enabled operating point
* ==============================================================================
* One tank is driven by 1 V differential while the other is shorted, so the
* current in the short is what the other core injects through its source leads.
* Both sources hold 0 V DC across a tank, which moves the operating point only
* by the primary's IR drop of a few millivolts.

.param code      = 2
.param vctrl_set = {vdd/2}

.include benches/qvco_fixture.inc

ven       en_src  0       {vdd}

* ------------------------------------------------------------------------------
* Tank sources
* ------------------------------------------------------------------------------
vtanki    xdut.ip xdut.in dc 0 ac 0
vtankq    xdut.qp xdut.qn dc 0 ac 0

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.include measure/coupling_phase.inc

.end
