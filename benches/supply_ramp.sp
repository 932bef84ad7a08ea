rumba-quad start-up on a rising supply
* ==============================================================================
* supply_ramp.sp    Supply and en rise together over 1 us
* ==============================================================================
* With en tied to the supply, the enable edge is a 1 us ramp, which the
* kick's RC (about 3 ns) passes only as about 5 mV, so the kick fires only
* through pbias's state starter. The tank seed of the start-up bench repeats
* every 50 ns, standing for the noise that is always there. measure.startup
* is given the edge at 1000 ns, where the supply reaches vdd.

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* code and vend (0: vctrl 0.2 V, 1: vdd - 0.2 V) come from the row
.param vend      = 0
.param vctrl_set = {0.2+vend*(vdd-0.4)}
.param seed_q    = 0.14f
.param seed_w    = 100p
.param rise      = 1u

vsup      vsupply  0     pwl(0 0 {rise} {vdd})
vsupd     vsupplyd 0     pwl(0 0 {rise} {vddd})
.include benches/qvco_pins.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
ven       en_src  0      pwl(0 0 {rise} {vdd})
iseed     xdut.in xdut.ip pulse(0 {seed_q/seed_w} 50p 10p 10p {seed_w} 50n)

.include benches/startup_save.inc

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
tran 5p 1.2u 0 5p
let psup = -v(vsupply) * i(vsup) - v(vsupplyd) * i(vsupd)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out_ip) v(out_qp) v(out_in) v(out_qn) psup
.endc

.end
