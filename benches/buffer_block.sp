buffer block bench: swing, power, settling, input capacitance and idle current
* ==============================================================================
* buffer_block.sp    Output buffer driven alone from a tank-like source
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param fin=2.5e9 ain=0.1 vtank=0.65 rtank=100
.param ten=1n tedge=100p

* ------------------------------------------------------------------------------
* Enabled buffer at 2.5 GHz
* ------------------------------------------------------------------------------
vdd      vdd     0       {vdd}
vsig     src     0       dc {vtank} sin({vtank} {ain} {fin})
rsrc     src     in      {rtank}
ven      en_drv  0       pulse(0 {vdd} {ten} {tedge} {tedge} 1 2)
ren      en_drv  en      1k
xdut     in out en vdd 0 buffer
cload    out     0       20f
cwire    out     0       5f

* ------------------------------------------------------------------------------
* Band edges
* ------------------------------------------------------------------------------
* Same drive at 2.2 and 2.85 GHz, each from its own supply.
vdd_lo   vdd_lo  0       {vdd}
vsig_lo  src_lo  0       dc {vtank} sin({vtank} {ain} 2.2e9)
rsrc_lo  src_lo  in_lo   {rtank}
xlo      in_lo out_lo en vdd_lo 0 buffer
cload_lo out_lo  0       25f

vdd_hi   vdd_hi  0       {vdd}
vsig_hi  src_hi  0       dc {vtank} sin({vtank} {ain} 2.85e9)
rsrc_hi  src_hi  in_hi   {rtank}
xhi      in_hi out_hi en vdd_hi 0 buffer
cload_hi out_hi  0       25f

* ------------------------------------------------------------------------------
* Disabled buffer
* ------------------------------------------------------------------------------
* en is held low for the whole run, and the current is read from the transient
* because a failed operating point would pass silently.
vdd_off  vdd_off 0       {vdd}
vsig_off src_off 0       dc {vtank}
rsrc_off src_off in_off  {rtank}
ven_off  en_off_drv 0    dc 0
ren_off  en_off_drv en_off 1k
xoff     in_off out_off en_off vdd_off 0 buffer
cload_off out_off 0      25f

* ------------------------------------------------------------------------------
* Save
* ------------------------------------------------------------------------------
.save v(out) v(in) i(vsig) i(vdd) v(out_lo) v(out_hi) i(vdd_off)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set wr_singlescale
tran 1p 60n
linearize v(out) v(in) i(vsig) i(vdd) v(out_lo) v(out_hi) i(vdd_off)

* window and period grid
let dt       = 1p
let period   = 400
let first    = 50000
let last     = 59999
let cycles   = 150
let en_time  = 1.05n
let supply   = @vdd[dc]

* swing of every cycle at 2.5 GHz
let swings = vector(cycles)
let k = 0
while k < cycles
  let lo = k*period
  let hi = lo + period - 1
  let seg = v(out)[lo,hi]
  let swings[k] = vecmax(seg) - vecmin(seg)
  let k = k + 1
end

let final_swing = mean(swings[125,149])
let swing_pct   = vecmin(swings[125,149])/supply*100

* settling from the enable edge
let k = 0
let last_low = -1
while k < cycles
  if swings[k] < 0.9*final_swing
    let last_low = k
  end
  let k = k + 1
end
let settle_ns = ((last_low + 1)*period*dt - en_time)*1e9

* band edges, least swing over whole periods of the last 10 ns
let out_lo_end = v(out_lo)[first,last]
let out_hi_end = v(out_hi)[first,last]
let swing_lo = vector(22)
let k = 0
while k < 22
  let lo = floor(k*454.545 + 0.5)
  let seg = out_lo_end[lo, lo + 454]
  let swing_lo[k] = vecmax(seg) - vecmin(seg)
  let k = k + 1
end
let swing_hi = vector(28)
let k = 0
while k < 28
  let lo = floor(k*350.877 + 0.5)
  let seg = out_hi_end[lo, lo + 350]
  let swing_hi[k] = vecmax(seg) - vecmin(seg)
  let k = k + 1
end
let swing_2g2_pct  = vecmin(swing_lo)/supply*100
let swing_2g85_pct = vecmin(swing_hi)/supply*100

* supply power, load included
let power_uw = -mean(i(vdd)[first,last])*supply*1e6

* input capacitance from the fundamental of the input current
* The window holds exactly 25 periods, so DC and harmonics drop out.
let t_end    = time[first,last]
let omega    = 2*pi*2.5e9
let vin_end  = v(in)[first,last]
let iin_end  = -i(vsig)[first,last]
let v_re     = mean(vin_end*cos(omega*t_end))
let v_im     = -mean(vin_end*sin(omega*t_end))
let i_re     = mean(iin_end*cos(omega*t_end))
let i_im     = -mean(iin_end*sin(omega*t_end))
let y_im     = (i_im*v_re - i_re*v_im)/(v_re*v_re + v_im*v_im)
let cin_ff   = y_im/omega*1e15

* disabled supply current
let idle_na = -mean(i(vdd_off)[first,last])*1e9

echo "swing_pct = $&swing_pct"
echo "power_uw = $&power_uw"
echo "settle_ns = $&settle_ns"
echo "cin_ff = $&cin_ff"
echo "idle_na = $&idle_na"
echo "swing_2g2_pct = $&swing_2g2_pct"
echo "swing_2g85_pct = $&swing_2g85_pct"
.endc

.end
