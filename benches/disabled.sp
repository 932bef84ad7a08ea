rumba-quad supply current while disabled
* ==============================================================================
* disabled.sp    en low for 1 us, mean current of both supplies
* ==============================================================================
* The current is taken from a transient, because a failed operating point
* would pass silently.

.param code      = 0
.param vctrl_set = {vdd/2}

.include benches/qvco_fixture.inc

ven       en_src  0      0

.save i(vsup) i(vsupd)

.control
tran 1n 1u 0 1n
meas tran idd_avg avg i(vsup) from=500n to=1u
meas tran iddd_avg avg i(vsupd) from=500n to=1u
let i_ua = -(idd_avg + iddd_avg) * 1e6
echo "i_ua = $&i_ua"
.endc

.end
