Bias settling after enable
==========================

On the first circuit, code 3 at ss_hot (ss, 1.5 V, 85 C) did not oscillate within 200 ns of enable, and the bias nodes took 11 to 45 ns to leave their disabled levels.
While disabled, vbias and the PMOS gates float to vdd - |Vt|, and at enable only the 0.42/4 starter, a few uA, pulled about 2 pF of gate line down by 0.9 V.
The constant-gm loop then crept in over a further 40 ns at the slow corners, and the cores had no gain until it did.
Lower gate resistors alone did not help (attempts 1 and 4 of the start-up decision).

The fix is an enable kick in pbias: for about 3 ns after en rises, two series nfets pull vbias below its final value, and the replica diode restores it from below within a few ns.
With the faster reference of the same change, vbias settles within 8 ns and every locked corner settles within 25 ns (startup bench, schematic).
