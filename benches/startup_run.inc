* ==============================================================================
* startup_run.inc    Enable edge, seeded start-up, 200 ns
* ==============================================================================

.include benches/startup_stimulus.inc

* ------------------------------------------------------------------------------
* Save
* ------------------------------------------------------------------------------
.include benches/startup_save.inc

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
tran 5p 200n 0 5p
let psup = -v(vsupply) * i(vsup) - v(vsupplyd) * i(vsupd)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out_ip) v(out_qp) v(out_in) v(out_qn) psup
.endc
