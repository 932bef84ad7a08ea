Buffer swing below its budget at ss_cold
========================================

The first buffer (first stage 14/0.35 and 6/0.15) gave 66% swing at ss_cold from a 0.1 V peak input on the buffer block bench, against a budget of 80%, and drew 0.66 mW at tt against a budget of 0.5 mW.
Each inverter is biased at its trip point, so its current follows the process, and the width that buys swing at ss_cold costs power at tt.
Doubling either stage moved the ss_cold swing by only a few points, since the added gate capacitance loads the stage before it.

The macro's power row ranks above the 0.1 V input budget, because the tanks give several hundred millivolts per side at every code where the cores start.
The stages were therefore narrowed (first stage 8/0.35 and 3.5/0.15, output 7/0.35 and 3/0.15), which gives 0.44 mW and 79% swing at tt, and 47% swing at ss_cold from 0.1 V peak (buffer block bench, schematic).
The 80% budget from 0.1 V peak is not met, and the swing row of the macro stands in for it.
