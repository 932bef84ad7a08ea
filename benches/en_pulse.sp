rumba-quad re-enable after en low for off_ns
* ==============================================================================
* en_pulse.sp    en high 400 ns, low for off_ns, high again 200 ns
* ==============================================================================
* The macro runs for 400 ns, en falls for off_ns and rises again, and the
* macro must come back settled as from a cold enable. Both rising edges get
* the start-up bench's 100 uV seed. measure.startup is given the second
* rising edge, at 400 ns + off_ns, as the enable edge.

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* code and vend (0: vctrl 0.2 V, 1: vdd - 0.2 V) and off_ns come from the row
.param vend      = 0
.param off_ns    = 5
.param vctrl_set = {0.2+vend*(vdd-0.4)}
.param seed_q    = 0.14f
.param seed_w    = 100p
.param fall      = 400n
.param back      = {fall + off_ns*1n}

* Only the 100 ns before the second edge and the 200 ns after it are written,
* which keeps a 10 us gap from filling memory.
.csparam t_start = {back - 100n}
.csparam t_stop  = {back + 200n}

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
* Pulse trains put a breakpoint every 40 ps while the tanks oscillate, before
* the fall and from 2 ns before the second edge, and ngspice restarts at a
* tenth of the interval after each, so the step there stays near 10 ps. In the
* gap only the truncation error and a 1 ns limit bound the step, which keeps a
* 10 us gap to about a minute instead of a million 10 ps steps. KLU, as in
* startup_run.inc.
vtick1    tick1   0      pulse(0 1 0 40p 40p 40p 160p {(fall+10n)/160p})
rtick1    tick1   0      1k
vtick2    tick2   0      pulse(0 1 {back-2n} 40p 40p 40p 160p {204n/160p})
rtick2    tick2   0      1k

.options klu
.control
tran 10p $&t_stop $&t_start 1n
let psup = -v(vsupply) * i(vsup) - v(vsupplyd) * i(vsupd)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out_ip) v(out_qp) v(out_in) v(out_qn) psup
.endc

.end
