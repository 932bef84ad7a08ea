varactor_cv: large-signal C-V of the varactor in place
* ==============================================================================
* varactor_cv.sp    Varactor C-V under tank swing
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* ==============================================================================
* Drive, supply and load
* ==============================================================================

.param freq  = 2.5e9
.param level = 0.65
.param swing = 0.35
.param rsrc  = 2
.param ramp  = 5n

* supply
vsup  vdd_src  0        dc {vdd}
rsup  vdd_src  vdd      1

* tank drive, amplitude ramped in to spare the gate bias a kick
bop   op_src   0        v = {level} + {swing}*min(time/{ramp}, 1)*sin(2*pi*{freq}*time)
bon   on_src   0        v = {level} - {swing}*min(time/{ramp}, 1)*sin(2*pi*{freq}*time)
vop   op_src   op_sense dc 0
von   on_src   on_sense dc 0
rop   op_sense op       {rsrc}
ron   on_sense on       {rsrc}

* control through the loop filter
vctl  vctrl_src 0       dc 0.8
rctl  vctrl_src vctrl   10k
cctl  vctrl     0       20p

xdut  op on vctrl vdd 0 varactor

.control
* ==============================================================================
* Control sweep
* ==============================================================================

* omega must match freq above
let points  = 9
let cap_ff  = vector(9)
let rp_kohm = vector(9)
let vctl_v  = vector(9)
let omega   = 2*pi*2.5e9
let supply  = 0
let index   = 0

op
let const.supply = v(vdd_src)

while index < points
  let setting = 0.2 + index*(supply - 0.4)/(points - 1)
  alter vctl dc = $&setting
  * Run 80 ns per step because the gate bias takes up to 21 ns to recover
  * from the charge that the swing pumps in while it ramps up.
  tran 2.5p 80n 0 2.5p
  linearize v(op) v(on) v(vctrl) i(vop)

  * last 10 cycles, 160 samples each
  let last  = length(time) - 2
  let first = last - 1599
  let t     = time[first, last]
  let vd    = v(op)[first, last] - v(on)[first, last]
  let ia    = i(vop)[first, last]
  let vre   = mean(vd*cos(omega*t))
  let vim   = -mean(vd*sin(omega*t))
  let ire   = mean(ia*cos(omega*t))
  let iim   = -mean(ia*sin(omega*t))
  let mag   = vre*vre + vim*vim
  let g     = (ire*vre + iim*vim)/mag
  let b     = (iim*vre - ire*vim)/mag

  let const.cap_ff[index]  = b/omega*1e15
  let const.rp_kohm[index] = 1/g/1e3
  let const.vctl_v[index]  = mean(v(vctrl)[first, last])
  let const.index = index + 1
end

setplot const

* ==============================================================================
* Figures
* ==============================================================================

let c_min_ff    = vecmin(cap_ff)
let c_max_ff    = vecmax(cap_ff)
let c_swing_ff  = cap_ff[8] - cap_ff[0]
let rp_min_kohm = vecmin(rp_kohm)

* monotonic when every step moves the same way as the whole sweep
let steps     = cap_ff[1,8] - cap_ff[0,7]
let monotonic = 0
if vecmin(steps*c_swing_ff/abs(c_swing_ff)) > 0
  let monotonic = 1
end

* vctrl at the middle of the range, interpolated between steps
let middle      = (c_min_ff + c_max_ff)/2
let vctrl_mid_v = -1
let index = 0
while index < points - 1
  let below = cap_ff[index] - middle
  let above = cap_ff[index + 1] - middle
  if below*above <= 0
    if vctrl_mid_v < 0
      let vctrl_mid_v = vctl_v[index] + (vctl_v[index + 1] - vctl_v[index])*below/(below - above)
    end
  end
  let index = index + 1
end

echo "c_min_ff = $&c_min_ff"
echo "c_max_ff = $&c_max_ff"
echo "c_swing_ff = $&c_swing_ff"
echo "vctrl_mid_v = $&vctrl_mid_v"
echo "monotonic = $&monotonic"
echo "rp_min_kohm = $&rp_min_kohm"

let index = 0
while index < points
  let value   = cap_ff[index]
  let control = vctl_v[index]
  let rp      = rp_kohm[index]
  echo "c_v$&index = $&value"
  echo "step $&index vctrl $&control V rp $&rp kohm"
  let index = index + 1
end
.endc

.end
