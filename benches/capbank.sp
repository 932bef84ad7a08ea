rumba-quad capacitor array steps
* ==============================================================================
* capbank.sp    Capacitance step of each array bit
* ==============================================================================

.include benches/capbank_fixture.inc

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
.include benches/capbank_codes.inc
.endc

.end
