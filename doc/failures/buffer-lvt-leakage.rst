Buffer leakage through the lvt output pfet
==========================================

After the move to lvt inverters, the disabled buffer drew 1.6 uA at ff_hot (schematic, transient with en low), against a share of well under 0.1 uA.
The output pfet (pfet_01v8_lvt, 10 um) sits at zero gate drive while out parks low, and leaks about 160 nA/um at 1.7 V and 85 C.
A pfet_01v8 header (M7, 40 um) now sits between vdd and its source, driven off by a small enable inverter (M8, M9).
Disabled current is 31 nA at ff_hot.
The header costs a few points of swing at ss_cold, which is why it is wide.
A standard-Vt output pfet without a header was also tried and gave about 50% swing at ss_cold.
