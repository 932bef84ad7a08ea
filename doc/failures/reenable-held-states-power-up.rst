Held loop states undefined at power-up
======================================

The candidates that hold the bias line, the target divider and vc over a gap
(options 17, 18, 19, 21 and 23 of the Amplitude decision) settle every re-enable
that was run within 21 to 98 ns. Their first start, from the disabled operating point, fails at
the slow corners.
With both ends of the divider open and vc and vbias isolated, nothing but leakage
sets these nodes while en is low, and at 0 C the kit's leakage is below ngspice's
junction gmin. The operating point then put vc at 0.63 V, vbias at 0.74 V and tr and
tb0 at 0.78 V at ss_cold, so Mx was off, the cores stayed at the constant-gm floor,
where they do not start, and the detector, whose target rebuilds only through the
divider (about 100 ns), raised vc slowly.
The tanks started 246 to 317 ns after the first enable at ss_cold and 152 to 275 ns
at ss_hot (reenable deck, scratch copies of the extracted core).
A 2/0.15 PMOS from vdd to vc and to vbias, off, did not change this at ss_cold
(option 23). An off 0.42/4 PMOS leaks only 0.6 pA at tt and 0.7 pA at ff_hot, 1 V
across it, while a PMOS mirror of a 0.42/20 diode stack (one PMOS and two NMOS
diodes) gives 0.16 nA at tt and 1.8 nA at ff_hot (operating points of those devices
alone). Such a pull would set the held nodes, but at ff_hot it would move vc by
about 39 mV over 10 us, twice what the hold allows, so it must be scaled down and
its effect at 0 C checked.

Not mended. A held node needs a defined state for the first enable after power-up,
for example one set while the reference has never run, and the detector must not
depend on the divider's slow rebuild; both are open.
