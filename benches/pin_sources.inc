* ==============================================================================
* pin_sources.inc    Supply line, en, code and vctrl sources of a bench
* ==============================================================================
* The including deck sets the parameters code and vctrl_set, places vsup from
* vsupply and vsupd from vsupplyd to ground, and drives en_src. rsup and rsupd
* stand for the supply lines to the pins; en, b1, b0 and prun come through
* 1 kohm and vctrl through its loop filter. prun is held low, as in normal
* operation, unless the deck sets prun_set = 1, which raises it at prun_at.

rsup      vsupply vdd    1
rsupd     vsupplyd vddd  1
ren       en_src  en     1k

vb1       b1_src  0      {code >= 2 ? vdd : 0}
rb1       b1_src  b1     1k
vb0       b0_src  0      {(code == 1 || code == 3) ? vdd : 0}
rb0       b0_src  b0     1k

.param prun_set  = 0
.param prun_at   = 1n
vprun     prun_src 0     pwl(0 0 {prun_at} 0 {prun_at+100p} {prun_set*vddd})
rprun     prun_src prun  1k

* vctrl through the loop filter
vvc       vc_src  0      {vctrl_set}
rvc       vc_src  vctrl  10k
cvc       vctrl   0      20p
