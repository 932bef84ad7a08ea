rumba-quad start-up from the disabled state
* ==============================================================================
* startup.sp    Start-up at the row's array code
* ==============================================================================

.include benches/startup_run.inc

.end
