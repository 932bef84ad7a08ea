Coupling phase missing from the first source network
====================================================

The first core had 1 pF MIM from each source to its rail as the coupling phase network.
The coupling bench (benches/coupling.sp, whole macro, schematic) showed that tank I drove current into tank Q within 5 degrees of in-phase at every corner from 2.2 to 2.8 GHz, so the network added no useful phase.
A capacitor alone at the source node forms a series resonance with the secondary, which changes the magnitude of the injected voltage but hardly its phase.
The wanted order still won every sequence case, but with no designed margin.
A 10 ohm res_generic_po was put in series with each source lead and the capacitor raised to 3 pF (two 27 um squares), so the injected current lags by 24 to 36 degrees from 2.2 to 2.8 GHz at tt, and by 19 to 44 degrees over the three corners (coupling bench, schematic).
The same resistors degenerate the cores, which lowered the power at tt by about 1.3 mW and slowed start-up at ss_cold; the bias current was raised to recover it.
