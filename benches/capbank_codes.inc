* ==============================================================================
* capbank_codes.inc    Array capacitance of each static code
* ==============================================================================
* Control lines, included inside a .control block after capbank_fixture.inc.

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
let msb_ratio = step_msb/step_lsb
echo "msb_ratio = $&msb_ratio"
echo "rp_code3_ohm = $&rp_code3"
echo "q_code3 = $&q_code3"
