Band and swing lost to the drawn core's wiring
==============================================

The first full run on the extracted core (`signoff run signoff/qvco.toml`, qcore extracted with capacitance, tank trim 11.5 x 11.5 and PMOS gate coupling 10 x 10) missed two rows that the schematic met.
The highest frequency at ss_hot was 2.547 GHz against the 2.6 GHz limit, which left 53 MHz of the band uncovered, and the least buffer swing at ss_cold, code 3, was 56.1% against the 60% limit.
The wiring lowered every frequency by about 3.8% (2.054 against 2.135 GHz at ss_cold, code 3), and tt power fell from 8.42 to 7.26 mW (code 0, vctrl = vdd - 0.2 V).

Copies of the project with terms of the extraction removed, startup bench at ss_cold, code 3, vctrl 0.2 V, told the causes apart.
With every signal term removed the swing was 66.7%, close to the schematic's 69.5% (both with the first trim), so the devices as extracted were not the cause.
With the trim below, removing only the terms on the PMOS gate nodes gave back 4.5 points (65.2% against 60.7%): about 31 fF of wiring from each gate to the rails, to its source and, in antiphase to the coupling, 7.6 fF to the PMOS drain, which cut the share of the tank swing that reaches the gate.
The source nodes' terms cost 2.6 points, the array's 1.3 and the varactors' 0.4.

The tank trim was cut to 10.1 x 10.1, which centred the band between ss_hot (highest frequency 2.691 GHz) and ff_hot (lowest 2.323 GHz) on the extracted core (tuning bench at those corners, before the coupling change), and the PMOS gate coupling was raised to 11 x 11 after trial copies at 10.5 x 10.5 (63.7% swing) and 11 x 11 (66.4%).
The sign-off run on the redrawn, re-extracted core gives 66.7% swing at ss_cold, code 3, and 7.97 mW at tt, code 0, vctrl = vdd - 0.2 V, and covers the band with 2.683 GHz at ss_hot and 2.320 GHz at ff_hot.
