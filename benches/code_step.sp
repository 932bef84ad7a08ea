rumba-quad array code stepped from 1 to 2 while running
* ==============================================================================
* code_step.sp    Array settling after a code change while running
* ==============================================================================
* The macro runs at code 1 from its enabled operating point; at 100 ns b1 rises
* and b0 falls together, as the band-select search steps from its LSB trial
* back to the MSB. The pin sources are the fixture's, with stepped bits.

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vctrl_set = {vdd/2}
.param step_at   = 100n
.param seed_q    = 14f
.param seed_w    = 100p

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
.include spice/qvco.spice

xdut      out_ip out_qp out_in out_qn vctrl b1 b0 en vdd 0 vddd prun pdiv  qvco

cip       out_ip  0      20f
cqp       out_qp  0      20f
cin       out_in  0      20f
cqn       out_qn  0      20f
cdiv      pdiv    0      5f

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsup      vsupply  0     {vdd}
rsup      vsupply  vdd   1
vsupd     vsupplyd 0     {vddd}
rsupd     vsupplyd vddd  1

ven       en_src  0      {vdd}
ren       en_src  en     1k
vprun     prun_src 0     0
rprun     prun_src prun  1k

vb1       b1_src  0      pwl(0 0 {step_at} 0 {step_at+100p} {vdd})
rb1       b1_src  b1     1k
vb0       b0_src  0      pwl(0 {vdd} {step_at} {vdd} {step_at+100p} 0)
rb0       b0_src  b0     1k

vvc       vc_src  0      {vctrl_set}
rvc       vc_src  vctrl  10k
cvc       vctrl   0      20p

iseed     xdut.in xdut.ip pulse(0 {seed_q/seed_w} 50p 10p 10p {seed_w} 1)

* ------------------------------------------------------------------------------
* Save
* ------------------------------------------------------------------------------
.save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
tran 5p 250n 0 5p
set wr_singlescale
set wr_vecnames
wrdata code_step.dat v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
.endc

.end
