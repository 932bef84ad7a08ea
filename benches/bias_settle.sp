rumba-quad bias nodes through the enable transient
* ==============================================================================
* bias_settle.sp    Bias nodes after enable, 200 ns
* ==============================================================================

.include benches/startup_stimulus.inc

* ------------------------------------------------------------------------------
* Save
* ------------------------------------------------------------------------------
* Bias line, PMOS gates, varactor gates and array switch nodes of both tanks
.save v(xdut.xcore.vbias)
.save v(xdut.xcore.xcorei.pg) v(xdut.xcore.xcoreq.pg)
.save v(xdut.xcore.xvari.gp) v(xdut.xcore.xvari.gn) v(xdut.xcore.xvarq.gp) v(xdut.xcore.xvarq.gn)
.save v(xdut.xcore.xbanki.sw0p) v(xdut.xcore.xbanki.sw0n) v(xdut.xcore.xbanki.sw1p) v(xdut.xcore.xbanki.sw1n)
.save v(xdut.xcore.xbankq.sw0p) v(xdut.xcore.xbankq.sw0n) v(xdut.xcore.xbankq.sw1p) v(xdut.xcore.xbankq.sw1n)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
tran 5p 200n 0 5p
set wr_singlescale
set wr_vecnames
wrdata bias_settle.dat v(xdut.xcore.vbias) v(xdut.xcore.xcorei.pg) v(xdut.xcore.xcoreq.pg) v(xdut.xcore.xvari.gp) v(xdut.xcore.xvari.gn) v(xdut.xcore.xvarq.gp) v(xdut.xcore.xvarq.gn) v(xdut.xcore.xbanki.sw0p) v(xdut.xcore.xbanki.sw0n) v(xdut.xcore.xbanki.sw1p) v(xdut.xcore.xbanki.sw1n) v(xdut.xcore.xbankq.sw0p) v(xdut.xcore.xbankq.sw0n) v(xdut.xcore.xbankq.sw1p) v(xdut.xcore.xbankq.sw1n)
.endc

.end
