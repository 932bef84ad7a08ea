Amplitude target moved by the detector gates' wiring
====================================================

Each detector gate was driven from its tank node through 50 fF against about 10 fF of gate, so the swing at the gate depended on every femtofarad of wiring there.
The drawn gates carry 10.4 to 12.5 fF of wiring, and each 10 fF raised the regulated amplitude by 14 to 19%.
On the extracted core ff_hot, code 3, vctrl high read 0.577 V and 9.77 mW against 9 mW, and tt, code 0 squegged.

The coupling capacitors are now 10 x 10 um (about 200 fF) and the tank gates 0.42/1 (about 3 fF), so 10 fF of wiring moves the amplitude by about 4%.
The gate stays on the capacitor's bottom plate, since the tank nodes reach the top plates from metal5 above, and the plate's own capacitance to the substrate is trimmed out with the rest.
Rt2 was retrimmed on the extracted core from L = 6 to L = 3.3, for 0.42 V at ss_cold, code 3, vctrl low and tt, code 0, vctrl high at 200 ns.
