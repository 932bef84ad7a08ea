rumba-quad quadrature at code 2, one mismatch sample
* ==============================================================================
* quadrature.sp    Start-up at code 2 for the mismatch run
* ==============================================================================

.param code = 2

.include benches/startup_run.inc

.end
