Re-enable without the enable kick starts late
=============================================

With the enable kick fed only by the starter (Rk returned to vdd, so no edge fires it)
and vc held, the starter never fired: Mx at its held current starts the reference on
its own (options 14 to 16 of the Amplitude decision, scratch copies of the extracted
core, reenable deck).
The bias line, which floats up to 0.8 to 1.1 V while en is low, then came down only
through the reference, and the tanks started 30 to 60 ns after each edge.
The re-enables settled in 117 to 136 ns at tt and ss_cold, and the first start in 117
to 162 ns, whatever the blanking (L = 10, 45 or 90).

Mended in the later candidates by holding the bias line over the gap, so the cores
resume at their current without a kick (options 17 to 21 and 23); not in qcore.
