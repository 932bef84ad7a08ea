Buffer input load as a fixed resistor and capacitor
===================================================

The first model bench loaded every tank node of the qcore block runs with the input admittance of one buffer, taken from an AC run of a separate buffer at its enabled operating point at 2.5 GHz (14.9 fF and 239 uS at tt).
At tt, code 2 and vctrl = vdd/2, the block then settled at 0.376 V of tank amplitude against 0.523 V in the whole macro, and its start-up from the 100 uV seed stalled near 5 mV for 60 ns, so the envelope reached 90% of its final value at 79 ns against 6 ns in the macro.
The frequencies were still within 0.3% of the macro.
The conductance comes from the first stage's feedback resistor seen through the inverter's small-signal gain, which the large swing compresses, so the fixed resistor overstates the loss in steady state.
During start-up the buffers are still settling their self-bias and kick the tanks as ena rises, which no fixed load reproduces.
The block runs now load each tank node with the buffer netlist itself, its wiring and its 20 fF output load, and the envelope, amplitude and frequency then agree with the macro.
