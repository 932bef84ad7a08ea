* ==============================================================================
* capbank_fixture.inc    Tank drive, code pins and array
* ==============================================================================
* The including deck sets b1_start, b0_start, b1_end and b0_end through
* alterparam and runs its own analyses.

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param f0        = 2.5g
.param vtank     = 0.65
.param vpeak     = 0.35
.param rtank     = 1
.param t_step    = 20n
.param t_edge    = 100p

* code before and after t_step, 0 or 1 per bit
.param b1_start  = 0
.param b0_start  = 0
.param b1_end    = 0
.param b0_end    = 0

.csparam freq    = {f0}
.csparam t_code  = {t_step}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsup      vsupply 0       {vdd}
rsup      vsupply vdd     1

vop       op_src  0       sin({vtank} {vpeak}  {f0} 0 0 0)
rop       op_src  op      {rtank}
von       on_src  0       sin({vtank} {-vpeak} {f0} 0 0 0)
ron       on_src  on      {rtank}

vb1       b1_src  0       pwl(0 {b1_start*vdd} {t_step} {b1_start*vdd} {t_step+t_edge} {b1_end*vdd})
rb1       b1_src  b1      1k
vb0       b0_src  0       pwl(0 {b0_start*vdd} {t_step} {b0_start*vdd} {t_step+t_edge} {b0_end*vdd})
rb0       b0_src  b0      1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut      op on b1 b0 vdd 0  capbank

* ------------------------------------------------------------------------------
* Save
* ------------------------------------------------------------------------------
.save v(op) v(on) i(vop) i(von) i(vsup)
