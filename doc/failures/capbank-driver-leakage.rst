Capacitor array driver leakage at ff_hot
========================================

With L = 0.15 um inverters (4/2 um first stage, 2/1 um second stage), the capacitor array block bench (schematic) drew 167 nA from vdd at ff_hot with the code static, against a macro budget of 1 uA disabled current shared by two arrays, two cores and four buffers.
The off device of every inverter leaks about 20 to 30 nA per um at 1.7 V and 85 C, and the array has four inverters that are always powered.
The drivers only charge the switch gates and the bias resistors, so they now use L = 0.5 um with 4/2 um and 1/0.5 um widths.
Idle current is 0.12 nA at ff_hot, and array settling stays within 34 ns at ss_cold.
