Amplitude loop undershoot after the full-current start
======================================================

The loop starts at full current and the amplitude reaches about 1 V before the integrator has slewed vc down.
With a pure integrator (0.8 pF) vc overshot its final level, and at ss_cold, code 0, the amplitude fell to 0.355 V at 70 ns against 0.442 V final.
settle_ns read 89 ns against the 70 ns row (startup bench on the extracted core with the loop added, scratch run).

The fix is 19 kohm (Rz) in series with the integrator capacitor.
The detector's current then moves vc at once when the amplitude crosses its target, and the approach to the final amplitude is monotonic, with settle_ns at 9.5 to 11 ns at ss_cold.
