* ==============================================================================
* startup_run.inc    Enable edge, seeded start-up, 200 ns
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* The including deck or the row sets code. The seed is 100 uV across tank I,
* given as charge on about 1.4 pF.
.param vctrl_set = {vdd/2}
.param seed_q    = 0.14f
.param seed_w    = 100p

.include benches/qvco_fixture.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* en rises at 0 s, so the operating point is the disabled state
ven       en_src  0      pwl(0 0 100p {vdd})

* seed charge as en crosses vdd/2
iseed     xdut.in xdut.ip pulse(0 {seed_q/seed_w} 50p 10p 10p {seed_w} 1)

* ------------------------------------------------------------------------------
* Save
* ------------------------------------------------------------------------------
.save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
.save v(out_ip) v(out_qp) v(out_in) v(out_qn)
.save v(vsupply) i(vsup)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
tran 5p 200n 0 5p
let psup = -v(vsupply) * i(vsup)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out_ip) v(out_qp) v(out_in) v(out_qn) psup
.endc
