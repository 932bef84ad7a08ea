Amplitude loop too slow to come down from its full-current start
================================================================

Every start begins at full current, and the loop brings the amplitude down to its target by slewing vc at the detector's tail current into the integrator capacitor.
With 0.8 pF (Ci 20 x 20) the descent took about 150 ns, and the tank frequency, which follows the amplitude, moved with it.
On the extracted core settle_time_mid read 74.0 ns at tt, code 0, against 70 ns, the amplitude was still falling at 200 ns, and at ss_hot the amp_loop bench gave no value, because the amplitude was still moving when the target stepped at 250 ns (sign-off run of the macro).

Ci is now 14 x 14 (about 0.4 pF), which doubles the slew, and with it the loop's bandwidth; the zero (Rz) moves up by the same factor, so the loop's shape is kept.
Rt2 was retrimmed from L = 3.3 to 3.7, since the amplitude read at 200 ns is now near its final value: 0.355 V at ss_cold, code 0, with 3.3, and 0.376 V with 3.7.
On the extracted core the slowest settle_time_mid was then 56.6 ns (ss_cold, code 0) and the phase margin 71.7 to 74.2 degrees at the four corners (startup and amp_loop benches with 5 ps steps, `signoff sim` at each corner).
