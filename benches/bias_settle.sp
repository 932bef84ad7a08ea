rumba-quad bias nodes through the enable transient
* ==============================================================================
* bias_settle.sp    Bias nodes after enable, 200 ns
* ==============================================================================

.include benches/startup_stimulus.inc

* ------------------------------------------------------------------------------
* Save
* ------------------------------------------------------------------------------
* Bias line, PMOS gates, varactor gates and array switch nodes of both tanks.
* qcore is simulated extracted, where Magic flattens its inner nets (xcorei/pg
* becomes xcorei_pg). signoff renames such probes only for a cell placed in the
* deck itself, not inside qvco, so the deck uses the flat names and runs on the
* extracted core only.
.save v(xdut.xcore.vbias)
.save v(xdut.xcore.xcorei_pg) v(xdut.xcore.xcoreq_pg)
.save v(xdut.xcore.xvari_gp) v(xdut.xcore.xvari_gn) v(xdut.xcore.xvarq_gp) v(xdut.xcore.xvarq_gn)
.save v(xdut.xcore.xbanki_sw0p) v(xdut.xcore.xbanki_sw0n) v(xdut.xcore.xbanki_sw1p) v(xdut.xcore.xbanki_sw1n)
.save v(xdut.xcore.xbankq_sw0p) v(xdut.xcore.xbankq_sw0n) v(xdut.xcore.xbankq_sw1p) v(xdut.xcore.xbankq_sw1n)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* 10 ps steps with KLU, as in startup_run.inc
.options klu
.control
tran 10p 200n 0 10p
set wr_singlescale
set wr_vecnames
wrdata bias_settle.dat v(xdut.xcore.vbias) v(xdut.xcore.xcorei_pg) v(xdut.xcore.xcoreq_pg) v(xdut.xcore.xvari_gp) v(xdut.xcore.xvari_gn) v(xdut.xcore.xvarq_gp) v(xdut.xcore.xvarq_gn) v(xdut.xcore.xbanki_sw0p) v(xdut.xcore.xbanki_sw0n) v(xdut.xcore.xbanki_sw1p) v(xdut.xcore.xbanki_sw1n) v(xdut.xcore.xbankq_sw0p) v(xdut.xcore.xbankq_sw0n) v(xdut.xcore.xbankq_sw1p) v(xdut.xcore.xbankq_sw1n)
.endc

.end
