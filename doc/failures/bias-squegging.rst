Squegging through the bias line
===============================

With 4.6 kohm PMOS gate resistors and no capacitance on vbias (attempt 5 of the start-up decision), the tank swing on both gate lines reached vbias, and the replica diode rectified it.
vbias rose, the cores lost current, the amplitude at tt code 3 fell from 0.93 V to 0.02 V within 60 ns and then grew again.

The fix is 1 pF (22 x 22 MIM) from vdd to vbias, which keeps the gate swing off the diode.
The amplitude at every locked corner now settles monotonically after its first rise (startup bench, schematic).
The capacitor later moved from vdd to vss, where it filters the gate swing as well (Reference settling through its slow tail).
