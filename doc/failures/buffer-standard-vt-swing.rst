Buffer swing with standard-Vt inverters
=======================================

With pfet_01v8 and nfet_01v8 in both inverters, the buffer block bench (schematic, 0.1 V peak at 2.5 GHz) gave about 20% swing at ss_cold, whatever the widths, while tt power passed 0.6 mW.
At 1.5 V and 0 C both thresholds are near 0.8 V, so an inverter held at its trip point runs in subthreshold, and the pfet_01v8 carries about 0.4 uA/um at 0.75 V.
Its transit frequency then sits near the signal frequency, so a wider device adds as much load as gain.
Both inverters now use nfet_01v8_lvt and pfet_01v8_lvt (L = 0.35 um, 1 um fingers), which carry 4 and 19 times the current at ss_cold.
The footer and the enable devices stay standard Vt.
