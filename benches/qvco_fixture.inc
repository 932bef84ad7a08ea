* ==============================================================================
* qvco_fixture.inc    Supplies, pins and loads around the macro
* ==============================================================================
* The including deck sets the parameters code and vctrl_set and drives en_src.

.include spice/qvco.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsup      vsupply 0      {vdd}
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
