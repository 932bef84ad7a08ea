Core bias decision
==================

1. Measurement
--------------

One tail-less core (pfet_01v8 100/0.15, nfet_01v8_lvt 40/0.15) was simulated with its
coil, the other coil's secondaries in its source leads and an ideal 1.65 pF standing in
for the tank of code 3 at vctrl 0.2 V. The run is ``signoff sim
benches/blocks.toml dc_pair --corner tt`` and the same at ``ss_cold``
(schematic, deck benches/dc_pair.sp). The results are listed in the table below.

=========  ===========  ==================  =====================  =====================
Corner     DC current   Oscillating current Swing at 10 ns (diff)  Swing at 60 ns (diff)
=========  ===========  ==================  =====================  =====================
tt         0.766 mA     2.12 mA             0.66 V peak-to-peak    2.20 V peak-to-peak
ss_cold    0.098 mA     no oscillation      0.54 mV                decayed to zero
=========  ===========  ==================  =====================  =====================

A narrower pair (60/0.15 and 30/0.15) drew 0.50 mA at tt and did not sustain
oscillation there either.

2. Rule and decision
--------------------

The DC-coupled pair is kept only if its start-up loop gain at ss_cold, code 3, vctrl
0.2 V is 1.5 or more and its oscillating current at tt is 1.8 mA per core or less. Both
fail. At ss_cold the two thresholds take nearly the whole 1.5 V supply, so the current
falls by a factor of 7.9 and the seed decays. At tt the size that starts draws 2.1 mA.

The PMOS gates are therefore AC-coupled through cap_mim_m3_1 and biased through
res_high_po from a diode-connected pfet_01v8 replica (block pbias) fed by a res_high_po
reference current, which en cuts while disabled. The NMOS stays diode-connected through
the primary. This is a change from the published topology, which ran the DC-coupled
pair, and the datasheet records it.
