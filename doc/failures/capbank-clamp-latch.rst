Array clamp latched its driver
==============================

The first clamps on the array's switch nodes (attempt 7 of the start-up decision) took their gate from g, the switch gate, and pulled the nodes to vss.
With b1 low, the clamp and the L = 5 bias resistor loaded b1b through a second stable state: b1b at 0.21 V, g1 high, and the clamp on.
At ss_cold code 0 the DC operating point landed there, so the MSB was switched in with its bit low and code 0 ran at 2.28 GHz.

The clamps now take their gate from the bit pin itself, which nothing in the array drives, so the loop is gone.
Clamping to the driver output instead (attempt 8) also removed the latch, but the driver's resistance let the nodes dip to -0.57 V.
