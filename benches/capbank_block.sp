rumba-quad capacitor array block bench
* ==============================================================================
* capbank_block.sp    Array capacitance, Q, settling and idle current
* ==============================================================================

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

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
let omega   = 2*pi*freq
let period  = 1/freq
let samples = 40
let tstep   = period/samples

* Fundamentals come from half the difference of the op and on source currents,
* which rejects any common-mode current through the junctions and bias resistors.

* static codes, tank driven
let cap_code = vector(4)
let rp_code  = vector(4)
foreach code 0 1 2 3
  let bit1 = floor($code/2)
  let bit0 = $code - 2*bit1
  alterparam b1_start = $&bit1
  alterparam b1_end   = $&bit1
  alterparam b0_start = $&bit0
  alterparam b0_end   = $&bit0
  reset
  tran $&tstep 20n 10n
  linearize

  let count = 25*samples
  let tseg  = time[0,count-1]
  let vdiff = v(op)[0,count-1] - v(on)[0,count-1]
  let idiff = (i(von)[0,count-1] - i(vop)[0,count-1])/2
  let v_re  = 2*mean(vdiff*cos(omega*tseg))
  let v_im  = -2*mean(vdiff*sin(omega*tseg))
  let i_re  = 2*mean(idiff*cos(omega*tseg))
  let i_im  = -2*mean(idiff*sin(omega*tseg))
  let mag   = v_re*v_re + v_im*v_im
  let cap_code[$code] = (i_im*v_re - i_re*v_im)/mag/omega
  let rp_code[$code]  = mag/(i_re*v_re + i_im*v_im)
  setplot const
end

* static figures
let c_code0  = cap_code[0]*1e15
let c_code1  = cap_code[1]*1e15
let c_code2  = cap_code[2]*1e15
let c_code3  = cap_code[3]*1e15
let step_lsb = c_code1 - c_code0
let step_msb = c_code2 - c_code0
let rp_code3 = rp_code[3]
let q_code3  = omega*cap_code[3]*rp_code[3]
echo "c_code0_ff = $&c_code0"
echo "c_code1_ff = $&c_code1"
echo "c_code2_ff = $&c_code2"
echo "c_code3_ff = $&c_code3"
echo "step_lsb_ff = $&step_lsb"
echo "step_msb_ff = $&step_msb"
echo "rp_code3_ohm = $&rp_code3"
echo "q_code3 = $&q_code3"

* code step 1 to 2, tank driven
alterparam b1_start = 0
alterparam b1_end   = 1
alterparam b0_start = 1
alterparam b0_end   = 0
reset
tran $&tstep 120n
linearize

* capacitance per cycle
let cycles    = floor(length(time)/samples) - 1
let cap_cycle = vector(cycles)
let k = 0
while k < cycles
  let lo    = k*samples
  let hi    = lo + samples - 1
  let tseg  = time[lo,hi]
  let vdiff = v(op)[lo,hi] - v(on)[lo,hi]
  let idiff = (i(von)[lo,hi] - i(vop)[lo,hi])/2
  let v_re  = 2*mean(vdiff*cos(omega*tseg))
  let v_im  = -2*mean(vdiff*sin(omega*tseg))
  let i_re  = 2*mean(idiff*cos(omega*tseg))
  let i_im  = -2*mean(idiff*sin(omega*tseg))
  let cap_cycle[k] = (i_im*v_re - i_re*v_im)/(v_re*v_re + v_im*v_im)/omega
  let k = k + 1
end

* last cycle outside 1 % of the final value
let cap_final = mean(cap_cycle[cycles-25,cycles-1])
let last_out  = 0
let k = 0
while k < cycles
  if abs(cap_cycle[k] - cap_final) > 0.01*cap_final
    let last_out = k
  end
  let k = k + 1
end
let settle = ((last_out + 1)*period - t_code)*1e9
echo "settle_ns = $&settle"

* idle current, tank at its DC level, worst static code
alterparam vpeak = 0
setplot const
let idle_worst = 0
foreach code 0 1 2 3
  let bit1 = floor($code/2)
  let bit0 = $code - 2*bit1
  alterparam b1_start = $&bit1
  alterparam b1_end   = $&bit1
  alterparam b0_start = $&bit0
  alterparam b0_end   = $&bit0
  reset
  tran 100p 200n 100n
  linearize
  let idle = -mean(i(vsup))*1e9
  if idle > idle_worst
    let idle_worst = idle
  end
  setplot const
end
echo "idle_na = $&idle_worst"
.endc

.end
