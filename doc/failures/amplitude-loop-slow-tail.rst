Amplitude loop too slow to leave its full-current start
=======================================================

To lower the loop's bandwidth, the detector tail was first cut from a fifth to a twentieth of the replica current (Mtb 6.4/1 against Mtl 1.6/1).
The detector's gain fell with it, but so did the largest current it can draw from vc, and vc slews down from vdd at that current after the full-current start.
At 200 ns the tank amplitude was still falling at every corner, and ff_hot, code 3, vctrl high read 9.54 mW against 9 mW (startup bench on the extracted core).

The tail is back at a fifth of the replica current, and the gain is lowered in the detector instead.
Its gates now run in strong inversion (tank gates 0.42/1, reference 1.68/1), so the same tail gives the detector 3 to 4 times less transconductance while vc still slews as fast as before.
