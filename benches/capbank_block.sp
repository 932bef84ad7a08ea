rumba-quad capacitor array block bench
* ==============================================================================
* capbank_block.sp    Array capacitance, Q, settling and idle current
* ==============================================================================

.include benches/capbank_fixture.inc

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
.include benches/capbank_codes.inc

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
