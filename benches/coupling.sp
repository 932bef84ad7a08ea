rumba-quad coupling transfer from tank I into tank Q
* ==============================================================================
* coupling.sp    Small-signal coupling at the enabled operating point
* ==============================================================================
* Tank I is driven by 1 V differential and tank Q is held shorted, so the
* current in the short is what core Q injects through coil A's secondaries.

.param code      = 2
.param vctrl_set = {vdd/2}

.include benches/qvco_fixture.inc

ven       en_src  0      {vdd}
vdrive    xdut.ip xdut.in dc 0 ac 1
vshort    xdut.qp xdut.qn dc 0

.control
ac lin 3 2.2e9 2.8e9
let phase = 180 / pi * cph(i(vshort))
let gain  = 1e3 * abs(i(vshort))
let p_low  = phase[0]
let p_mid  = phase[1]
let p_high = phase[2]
let g_mid  = gain[1]
echo "coupling_phase_2g2_deg = $&p_low"
echo "coupling_phase_2g5_deg = $&p_mid"
echo "coupling_phase_2g8_deg = $&p_high"
echo "coupling_ms = $&g_mid"
.endc

.end
