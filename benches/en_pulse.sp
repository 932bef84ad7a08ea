rumba-quad short disable pulse while running
* ==============================================================================
* en_pulse.sp    en low for off_ns, ending at 150 ns
* ==============================================================================
* A short low pulse on en discharges the bias line and the enable kick only
* partly, while the tanks still ring. The macro must come back settled as
* from a cold enable. en rises at 0, falls at 150 ns - off_ns and rises again
* at 150 ns, which measure.startup is given as the enable edge. Both rising
* edges get the start-up bench's 100 uV seed.

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* code and vend (0: vctrl 0.2 V, 1: vdd - 0.2 V) and off_ns come from the row
.param vend      = 0
.param off_ns    = 5
.param vctrl_set = {0.2+vend*(vdd-0.4)}
.param seed_q    = 0.14f
.param seed_w    = 100p
.param back      = 150n
.param off       = {off_ns}
.param fall      = {back - off*1n}

.include benches/qvco_fixture.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
ven       en_src  0      pwl(0 0 100p {vdd} {fall} {vdd} {fall+100p} 0 {back} 0 {back+100p} {vdd})
iseed1    xdut.in xdut.ip pulse(0 {seed_q/seed_w} 50p 10p 10p {seed_w} 1)
iseed2    xdut.in xdut.ip pulse(0 {seed_q/seed_w} {back+50p} 10p 10p {seed_w} 1)

.include benches/startup_save.inc

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
tran 5p 360n 0 5p
let psup = -v(vsupply) * i(vsup) - v(vsupplyd) * i(vsupd)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out_ip) v(out_qp) v(out_in) v(out_qn) psup
.endc

.end
