Prescaler input on the reduced swing at ss_cold
===============================================

The first prescaler took out_ip straight into a NAND2 of standard-Vt devices (0.84/0.15 each), gated by run.
It divided by 16 up to 2.9 GHz at ss_cold from a full-swing buffer output, but stopped toggling at every frequency once the buffer was driven with the tank amplitude of the macro at ss_cold.
There out_ip reaches only 0.07 to 1.06 V at code 0 and vctrl = vdd - 0.2 V, and the NAND2 trips near 0.70 V, so its output never fell far enough to clock the first stage.
Resizing the gate moved its trip point by less than 0.1 V over the sizes tried (DC transfer at ss_cold, tt and ff_hot).

The second version AC-coupled out_ip through a 4 x 4 um MIM into a NAND2 (2/0.15 pfet, 2/0.15 lvt nfet) biased at its own trip point by 20 kohm from its output, followed by a copy of the same gate.
It divided at every corner, but its 5 to 6 fF on each output lowered the least output swing at ss_cold, code 3, from 66.7% to 57.8% of vdd (startup bench, extracted core), below the 60% limit.
At 1/0.15 the same gate cost 6 points of swing and no longer divided at ss_cold, because its gain at 2.7 GHz fell below one and the copy that followed it tripped above the mean of its output.

The input is now a ratioed gate (0.8/0.15 pfet load, 1/0.15 lvt nfet) with only the nfet gate on out_ip, AC-coupled through the MIM and biased by a replica of itself with gate and drain tied.
The replica puts gin where the gate output equals its input, so the threshold follows the corner, and the gate output swings 0.1 to 1.46 V at 2.75 GHz at ss_cold with a near 50% duty cycle.
A pseudo-NMOS gate without the replica was tried first, and its duty cycle moved so far between ss_cold and ss_hot that no single ratio divided at both.
