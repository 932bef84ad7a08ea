* ==============================================================================
* qvco_pins.inc    Pins and loads around the macro, without the supply source
* ==============================================================================
* The including deck sets the parameters code and vctrl_set, drives en_src and
* places the source vsup from vsupply to ground. rsup stands for the supply
* line to the pin.

.include spice/qvco.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
rsup      vsupply vdd    1
ren       en_src  en     1k

vb1       b1_src  0      {code >= 2 ? vdd : 0}
rb1       b1_src  b1     1k
vb0       b0_src  0      {(code == 1 || code == 3) ? vdd : 0}
rb0       b0_src  b0     1k

* vctrl through the loop filter
vvc       vc_src  0      {vctrl_set}
rvc       vc_src  vctrl  10k
cvc       vctrl   0      20p

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut      out_ip out_qp out_in out_qn vctrl b1 b0 en vdd 0  qvco

cip       out_ip  0      20f
cqp       out_qp  0      20f
cin       out_in  0      20f
cqn       out_qn  0      20f
