Prescaler first stage starved of clock
======================================

In the first cut the input NAND2 (0.84 um pfet) drove the four clock gates of the first TSPC stage directly.
At 2.9 GHz and ss_cold its output reached only 0.03 to 1.06 V, node b of the stage discharged to 0.6 V at best, and the stage never toggled.
An inverter (2.5/0.15 pfet, 1.2/0.15 nfet) now drives the clock of the first stage, and the input gate drives only a small inverter ahead of it.
