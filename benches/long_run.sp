rumba-quad start-up held for a microsecond
* ==============================================================================
* long_run.sp    Start-up at the row's array code, 1 us
* ==============================================================================
* A bias that squegs (the envelope collapsing and regrowing as the tail and
* PMOS gate coupling caps recharge) shows as amplitude falling out of its
* bound long after start-up. measure.startup is given the edge at 800 ns, so
* its final window is 980 to 1000 ns and settle_ns is counted from 800 ns: a
* figure near -780 ns says that frequency and amplitude stayed in their
* bounds from about 20 ns after the real enable to the end.

.include benches/startup_stimulus.inc
.include benches/startup_save.inc

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
tran 5p 1u 0 5p
let psup = -v(vsupply) * i(vsup) - v(vsupplyd) * i(vsupd)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out_ip) v(out_qp) v(out_in) v(out_qn) psup
.endc

.end
