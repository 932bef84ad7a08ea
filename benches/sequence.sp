rumba-quad phase order from a wrong-order start and a re-enable
* ==============================================================================
* sequence.sp    Q-leading seed, 20 ns off, Q-leading seed again
* ==============================================================================
* Each enable edge is followed by 50 mV seeds with Q leading I by a quarter
* of a 2.5 GHz period. The wanted order must take over both times.

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* code and vend (0: vctrl 0.2 V, 1: vdd - 0.2 V) come from the row
.param vctrl_set = {vend > 0.5 ? vdd - 0.2 : 0.2}
.param seed_q    = 70f
.param seed_w    = 50p
.param seed_i    = {seed_q/seed_w}
.param restart   = 125n

.include benches/qvco_fixture.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
ven       en_src  0      pwl(0 0 100p {vdd} 105n {vdd} 105.1n 0 {restart} 0 {restart+100p} {vdd})

* Q first, I a quarter period later: Q leads
iseedq1   xdut.qn xdut.qp pulse(0 {seed_i} 100p 10p 10p {seed_w} 1)
iseedi1   xdut.in xdut.ip pulse(0 {seed_i} 200p 10p 10p {seed_w} 1)
iseedq2   xdut.qn xdut.qp pulse(0 {seed_i} {restart+100p} 10p 10p {seed_w} 1)
iseedi2   xdut.in xdut.ip pulse(0 {seed_i} {restart+200p} 10p 10p {seed_w} 1)

* ------------------------------------------------------------------------------
* Save
* ------------------------------------------------------------------------------
.save v(out_ip) v(out_qp) v(out_in) v(out_qn)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* 10 ps steps with KLU, as in startup_run.inc
.options klu
.control
tran 10p 230n 0 10p
set wr_singlescale
set wr_vecnames
wrdata sequence.dat v(out_ip) v(out_qp) v(out_in) v(out_qn)
.endc

.end
