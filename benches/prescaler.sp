rumba-quad prescaler at the top of the band
* ==============================================================================
* prescaler.sp    Divide ratio of the prescaler on out_ip
* ==============================================================================
* The macro starts from its own enabled operating point at code 0 with vctrl
* already at vdd - 0.2 V, so the 200 ns loop filter never slews. prun rises at
* 20 ns, after the tank has started, and 100 to 200 ns is counted.

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param code      = 0
.param vctrl_set = {vdd-0.2}
.param seed_q    = 14f
.param seed_w    = 100p

.include benches/qvco_fixture.inc

.param prun_set  = 1
.param prun_at   = 20n

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
ven       en_src  0      {vdd}
iseed     xdut.in xdut.ip pulse(0 {seed_q/seed_w} 50p 10p 10p {seed_w} 1)

* ------------------------------------------------------------------------------
* Save
* ------------------------------------------------------------------------------
.save v(out_ip) v(pdiv)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* KLU, as in startup_run.inc; 5 ps steps kept for the divider's edges
.options klu
.control
tran 5p 200n 0 5p
set wr_singlescale
set wr_vecnames
wrdata prescaler.dat v(out_ip) v(pdiv)
.endc

.end
