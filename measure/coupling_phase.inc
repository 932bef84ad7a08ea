* ==============================================================================
* coupling_phase.inc    Phase of the current each tank injects
* ==============================================================================
* The including deck places vtanki across tank I (ip to in) and vtankq across
* tank Q (qp to qn), both dc 0. Each AC run drives one of them with 1 V and
* keeps the other as a short, whose current is what the other core injects.
* That current also holds the reverse transfer of the driven core's source
* current through the shorted tank's own primary, as in the oscillator.
*
* A positive current in a short leaves the circuit at ip or qp. The figures are
* the lag of that current behind the drive, in degrees. Coil B couples with the
* opposite sense by design, so coupling_b is referred to the inverted drive.
* A short that carries no current, or a current that cannot be read, quits
* with status 2 before its figures are printed. A failed let keeps the old
* value, so the guard is cleared first.

.control

* ph() returns degrees when units is set, so it is cleared
unset units

* ------------------------------------------------------------------------------
* Tank I driven, coil A into core Q
* ------------------------------------------------------------------------------
alter @vtanki[acmag] = 1
alter @vtankq[acmag] = 0
ac lin 3 2.2e9 2.8e9
let coupling_a_lag = -180 / pi * ph(i(vtankq))
let coupling_a_mag = 1e3 * abs(i(vtankq))
let coupling_a_least = 0
let coupling_a_least = vecmin(coupling_a_mag)
* NaN fails every comparison, so the test is written for the good case
if coupling_a_least >= 1e-6
else
  echo "coupling: no current in tank Q's short"
  quit 2
end
let coupling_a_low  = coupling_a_lag[0]
let coupling_a_mid  = coupling_a_lag[1]
let coupling_a_high = coupling_a_lag[2]
let coupling_a_size = coupling_a_mag[1]
echo "coupling_a_2g2_deg = $&coupling_a_low"
echo "coupling_a_deg = $&coupling_a_mid"
echo "coupling_a_2g8_deg = $&coupling_a_high"
echo "coupling_a_ms = $&coupling_a_size"

* ------------------------------------------------------------------------------
* Tank Q driven, coil B into core I
* ------------------------------------------------------------------------------
alter @vtanki[acmag] = 0
alter @vtankq[acmag] = 1
ac lin 3 2.2e9 2.8e9
let coupling_b_lag = -180 / pi * ph(-i(vtanki))
let coupling_b_mag = 1e3 * abs(i(vtanki))
let coupling_b_least = 0
let coupling_b_least = vecmin(coupling_b_mag)
if coupling_b_least >= 1e-6
else
  echo "coupling: no current in tank I's short"
  quit 2
end
let coupling_b_low  = coupling_b_lag[0]
let coupling_b_mid  = coupling_b_lag[1]
let coupling_b_high = coupling_b_lag[2]
let coupling_b_size = coupling_b_mag[1]
echo "coupling_b_2g2_deg = $&coupling_b_low"
echo "coupling_b_deg = $&coupling_b_mid"
echo "coupling_b_2g8_deg = $&coupling_b_high"
echo "coupling_b_ms = $&coupling_b_size"

.endc
