* ==============================================================================
* startup_save.inc    Vectors that measure.startup reads
* ==============================================================================
* Tanks, outputs and supply; the including deck writes them to startup.dat as
* v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out_ip) v(out_qp) v(out_in)
* v(out_qn) psup, with psup summed over vsup and vsupd.

.save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
.save v(out_ip) v(out_qp) v(out_in) v(out_qn)
.save v(vsupply) i(vsup) v(vsupplyd) i(vsupd)
