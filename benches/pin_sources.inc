* ==============================================================================
* pin_sources.inc    Supply line, en, code and vctrl sources of a bench
* ==============================================================================
* The including deck sets the parameters code and vctrl_set, places vsup from
* vsupply to ground and drives en_src. rsup stands for the supply line to the
* pin; en, b1 and b0 come through 1 kohm and vctrl through its loop filter.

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
