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
* 10 ps steps with the KLU solver: at tt, code 2, the final frequency reads
* 0.13% below a 5 ps run and 0.17% below a 2.5 ps run, Q lag within 0.005
* degrees and swing within 0.2 points, at half the time of a 5 ps run; KLU
* gives the same figures as Sparse. .noise runs never use KLU.
.options klu
.control
tran 10p 200n 0 10p
let psup = -v(vsupply) * i(vsup) - v(vsupplyd) * i(vsupd)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out_ip) v(out_qp) v(out_in) v(out_qn) psup
.endc
