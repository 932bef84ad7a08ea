Threshold-referenced bias without headroom at 1.5 V
===================================================

A reference whose current is an nfet_01v8 threshold over a res_high_po resistor (40/1 over about 34 kohm, lvt mirror and follower) was tried in place of the constant-gm one, since its current should rise with the threshold at the slow corners.
At ss_cold the resistor's device, its follower and the PMOS mirror need more than the 1.5 V supply, the mirror leaves saturation, and the replica current falls from 40.3 uA at tt to 25.5 uA (operating point of pbias alone at the locked corners).
The current follows process in the same sense as the constant-gm reference, 57.6 uA at ff_hot.

Even with full headroom a fixed reference cannot serve, because the ideal-current runs show that ss_cold, code 3, needs 46 uA while ff_hot, code 0, exceeds 9 mW above 41 uA (see the amplitude decision).
The fix was an amplitude loop, not a better reference.
