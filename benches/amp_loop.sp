rumba-quad amplitude loop step
* ==============================================================================
* amp_loop.sp    Step of the amplitude loop's target while running
* ==============================================================================
* The loop settles from its full-current start, then a current across the
* target resistor Rt2 raises the target by about a tenth at 250 ns. The nodes
* are the extracted core's flat names, so the deck runs on the extracted
* core only.

.include benches/startup_stimulus.inc

* ------------------------------------------------------------------------------
* Target step
* ------------------------------------------------------------------------------
.param istep = 4u
istep     xdut.xcore.xamp_tb0 xdut.xcore.xamp_tr  pulse(0 {istep} 250n 1n 1n 1 2)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.save v(xdut.ip) v(xdut.in)
* 10 ps steps with KLU, as in startup_run.inc
.options klu
.control
tran 10p 450n 0 10p
set wr_singlescale
set wr_vecnames
wrdata amp_loop.dat v(xdut.ip) v(xdut.in)
.endc

.end
