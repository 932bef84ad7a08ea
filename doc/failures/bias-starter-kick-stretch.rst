Enable kick stretched by the starter
====================================

In the first version of the state starter the pull-up's source was vdd and the sense nfet's source was ns.
While disabled, sg stood high, so after an enable edge the kick stayed on until the reference reached half its current.
vbias fell further than the plain kick takes it, and the startup bench at vctrl = vdd/2 settled 3.5 to 6.5 ns later than before at ss_cold and ss_hot (36.0 against 29.5 ns at ss_cold, code 0, schematic).
With the pull-up fed from en, sg still stood at about 0.87 V before the edge, pulled up through the sense nfet from the floating ns, and the kick lasted about 4.5 ns instead of 3 ns (24.3 against 19.9 ns at ss_hot, code 0).

The pull-up's source is now en and the sense nfet's source is vss, so sg is low while disabled and nothing draws current.
An enable edge gets the plain 3 ns kick, and the startup bench settles as before the starter (29.5, 20.1, 19.9 and 19.0 ns at ss_cold and ss_hot, codes 0 and 3, schematic).
