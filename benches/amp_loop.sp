rumba-quad amplitude loop step
* ==============================================================================
* amp_loop.sp    Step of the amplitude loop's target while running
* ==============================================================================
* The loop settles from its full-current start, then a current across the
* target resistor Rt2 raises the target by about a tenth at 250 ns. The nodes
* are the schematic's, so the bench runs on the schematic until the loop is
* drawn.

.include benches/startup_stimulus.inc

* ------------------------------------------------------------------------------
* Target step
* ------------------------------------------------------------------------------
.param istep = 2u
istep     xdut.xcore.xamp.tb0 xdut.xcore.xamp.tr  pulse(0 {istep} 250n 1n 1n 1 2)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.save v(xdut.ip) v(xdut.in)
.control
tran 5p 450n 0 5p
set wr_singlescale
set wr_vecnames
wrdata amp_loop.dat v(xdut.ip) v(xdut.in)
.endc

.end
