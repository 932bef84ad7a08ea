rumba-quad start-up with en tied to a rising supply
* ==============================================================================
* supply_settle.sp    Start-up on a supply ramp, en tied high
* ==============================================================================
* vdd and vddd rise from 0 V over ramp and en follows vdd through its 1 kohm
* pin source, so pbias sees no enable edge. The code pins' sources stand at
* their level from 0 s, as in the other supply ramp. The record begins 2 ns
* before the seed, where vdd reaches 95%, and measure.supply_settle counts from
* that point.

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* code and ramp come from the row. vctrl is held at the corner's nominal vdd/2
* from vss, so the loop filter sits at its final value at the operating point.
.param code      = 3
.param ramp      = 500n
.param vctrl_set = {vdd/2}
.param seed_q    = 0.14f
.param seed_w    = 100p
.param t_seed    = {0.95*ramp}
.csparam t_start = {0.95*ramp-2n}
.csparam t_stop  = {0.95*ramp+200n}

vsup      vsupply  0     pwl(0 0 {ramp} {vdd})
vsupd     vsupplyd 0     pwl(0 0 {ramp} {vddd})
.include benches/qvco_pins.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
ven       en_src  vdd    0
iseed     xdut.in xdut.ip pulse(0 {seed_q/seed_w} {t_seed} 10p 10p {seed_w} 1)

.include benches/startup_save.inc

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* 10 ps steps, about 40 points a cycle, are as fine as the settling bounds
* need, and only the last 202 ns are written.
* KLU, as in startup_run.inc
.options klu
.control
tran 10p $&t_stop $&t_start 10p
let psup = -v(vsupply) * i(vsup) - v(vsupplyd) * i(vsupd)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out_ip) v(out_qp) v(out_in) v(out_qn) psup v(vsupply)
.endc

.end
