* ==============================================================================
* qvco_fixture.inc    Supplies, pins and loads around the macro
* ==============================================================================
* The including deck sets the parameters code and vctrl_set and drives en_src.

vsup      vsupply  0     {vdd}
vsupd     vsupplyd 0     {vddd}

.include benches/qvco_pins.inc
