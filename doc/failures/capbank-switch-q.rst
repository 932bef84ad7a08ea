Capacitor array Q below 30 with the first switch sizes
======================================================

The first switches (40/0.15 um LSB, 80/0.15 um MSB) gave a Q of 22 at code 3 at tt in the capacitor array block bench (schematic).
Widening them to 80 and 160 um reached 31 at ss_cold, but only with nrd and nrs left at zero.
With the symbol's drain and source squares (0.29/W), the model's diffusion sheet resistance of about 440 ohm adds roughly 1 ohm to the series path, and Q at ss_cold fell to 24.
The switches are now 104/0.15 um in 13 fingers and 208/0.15 um in 27 fingers, which gives 30.1 at ss_cold and 37 at tt.
The wider devices raise the code 0 capacitance to 66 fF at tt, and the MIMs were enlarged slightly to keep the 0.16 and 0.32 pF steps.
