Oscillation stopped by an array code change
===========================================

With the array code stepped from 1 to 2 while the macro runs (b1 rising and b0 falling together, vctrl = vdd/2), the oscillation collapsed and started again.
On the extracted core the array settled in 58.8 ns at ss_cold, against the 50 ns budget of the architecture (section 4, Budgets), and in 49.9 ns at ss_hot.
On the schematic at ss_cold the tank I swing fell from 425 mV (differential peak) to below 1 mV at 118 ns, and it was within 90% of its final value only from 147 ns, 47.3 ns after the step.

The cause is the order in which a bit that is set turns on its clamps and its switch.
The MSB clamps (16/0.15) take their gate from the b1 pin and pull both switch nodes from vdd to below 0.15 V within 0.5 ns.
The falling nodes drag the switch gate g1 down to -0.68 V through the switch's gate capacitance, and the 1/0.5 pfet of the second inverter needs 15 ns to bring g1 back up to 0.6 V.
Until then each tank node sees the 0.73 pF array capacitor in series with about 68 ohm of clamp to vss.
At 2.38 GHz the capacitor's reactance is 92 ohm, close to the clamp resistance, so each node is loaded with about 190 ohm and the tank loss is nearly doubled (the coil alone gives about 430 ohm across the tank).
The swing decays with a 1.8 ns time constant until the switch turns on, and the cores must then start again from below 1 mV.
The step also kicks the tank common mode from 0.60 to 0.36 V, the PMOS gates from 0.38 to 0.15 V and the varactor gates from 1.50 to 1.08 V, but all three are back within 3 ns (the varactor gates within 50 mV) and do not hold the oscillation down.
The LSB switch stays on until about 110 ns and adds no loss.

Three changes of the capacitor array were simulated on the schematic, each one added to the one before.
The table below gives the array settling time of the step from code 1 to 2 at ss_cold and tt and of the reverse step at ss_cold, with the smallest tank I swing after the step at ss_cold.

=======  ==============================================  ==========  ==========  ==========  ===========
Attempt  Change                                          1 to 2,     1 to 2,     2 to 1,     Smallest
                                                         ss_cold     tt          ss_cold     swing
=======  ==============================================  ==========  ==========  ==========  ===========
none     first sizes                                     47.3 ns     18.3 ns     27.2 ns     below 1 mV
1        second inverters 4/0.5 and 2/0.5 in both bits   21.1 ns     9.4 ns      21.4 ns     4.7 mV
2        55 kohm (L = 50) in each clamp gate line        22.1 ns     10.8 ns     22.6 ns     6.8 mV
3        first-inverter nfets 8/0.5 in both bits         20.5 ns     9.8 ns      22.3 ns     11.0 mV
=======  ==============================================  ==========  ==========  ==========  ===========

None of the three changes moved the start-up settling time at ss_cold (29.5 ns at code 0 and 20.1 ns at code 3, vctrl = vdd/2) or the bias-node settling at ss_cold (19.0 ns at code 0 and 16.0 ns at code 3), because the bits are static through the enable transient.
Attempt 1 also left the disabled current at ff_hot at 0.67 uA.
Attempts 2 and 3 reduced the common-mode kick to 0.52 to 0.54 V and kept the LSB switch nodes above -0.02 V, but the clamps still came on about 3 ns before the switch, and the settling time did not improve further.

The fix is attempt 1, which turns the switch on 4.5 ns after the bit instead of 15 ns.
The oscillation still dips to about 5 mV but grows again at once.
The drawn array now has the same second inverters (layout/capbank.tcl), and on the extracted core the array settles in 26.5 ns at ss_cold, 11.8 ns at tt, 23.2 ns at ss_hot and 5.8 ns at ff_hot (make code-step, with the present buffer).

Note that the step still forward-biases junctions in the array.
g1 stays below -0.2 V for 1.8 ns (down to -0.61 V), and the LSB switch nodes reach -0.33 V for 0.3 ns.
The LSB switch gate g0 is lifted to 1.81 V, 0.31 V above vdd, for 3.7 ns as its switch nodes return to vdd.
