* ==============================================================================
* qvco_pins.inc    Pins and loads around the macro, without the supply source
* ==============================================================================
* The including deck sets the parameters code and vctrl_set, drives en_src and
* places the sources vsup from vsupply and vsupd from vsupplyd to ground.

.include spice/qvco.spice
.include benches/pin_sources.inc

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut      out_ip out_qp out_in out_qn vctrl b1 b0 en vdd 0 vddd prun pdiv  qvco

cip       out_ip  0      20f
cqp       out_qp  0      20f
cin       out_in  0      20f
cqn       out_qn  0      20f
cdiv      pdiv    0      5f
