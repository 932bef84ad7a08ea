Core starved by the first PMOS bias
===================================

The first AC-coupled core (pfet_01v8 60/0.15, nfet_01v8_lvt 40/0.15, 0.8 pF gate coupling) was biased by a pfet_01v8 replica fed through a res_high_po reference switched by en.
Once the fixed tank capacitance brought code 0 down from 3.3 GHz to about 2.7 GHz, neither core started at tt (startup bench, schematic), because the coil's parallel resistance falls as the square of frequency.
The operating point showed 0.84 mA per core with a PMOS gm of 5.6 mS and an NMOS gm of 10.3 mS, against about 16 mS needed across a 260 ohm tank.
The reference also lost 55% of its current from tt to ss_cold, since it was set by vdd less one PMOS gate-source voltage across the resistor.
The core devices were widened and the bias became a constant-gm loop (see the note on power against start-up).
