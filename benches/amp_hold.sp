rumba-quad amplitude loop hold while en is low
* ==============================================================================
* amp_hold.sp    Loop settled on the macro, then 10 us with en low
* ==============================================================================
* The macro starts as in the start-up bench and runs for 300 ns, long enough
* for the amplitude loop to come down from full current, then en falls for
* 10 us. measure.amp_hold reads vc, the loop's held state, at the fall and at
* the end. vc is the extracted core's flat name, so the deck runs on the
* extracted core only.

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param code      = 3
.param vend      = 0.5
.param vctrl_set = {0.2+vend*(vdd-0.4)}
.param seed_q    = 0.14f
.param seed_w    = 100p
.param t_fall    = 300n
.csparam t_stop  = {t_fall+10u}
.csparam t_max   = 1n

.include benches/qvco_fixture.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
ven       en_src  0      pwl(0 0 100p {vdd} {t_fall} {vdd} {t_fall+100p} 0)
iseed     xdut.in xdut.ip pulse(0 {seed_q/seed_w} 50p 10p 10p {seed_w} 1)

* ------------------------------------------------------------------------------
* Save
* ------------------------------------------------------------------------------
.save v(xdut.xcore.xamp_vc) v(xdut.ip) v(xdut.in)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* A pulse train puts a breakpoint every 40 ps while the tanks oscillate, and
* ngspice restarts at a tenth of the interval after each, so the step there
* stays near 10 ps on average. Once the tanks have died out after the fall,
* only the truncation error and t_max bound the step, which keeps the 10 us
* gap to seconds instead of a million 10 ps steps.
vtick     tick    0      pulse(0 1 0 40p 40p 40p 160p {(t_fall+10n)/160p})
rtick     tick    0      1k

.options klu
.control
tran 10p $&t_stop 0 $&t_max
let tank = v(xdut.ip) - v(xdut.in)
set wr_singlescale
set wr_vecnames
wrdata amp_hold.dat v(xdut.xcore.xamp_vc) tank
.endc

.end
