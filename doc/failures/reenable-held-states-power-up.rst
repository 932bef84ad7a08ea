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
(option 23), and a leak strong enough to set these nodes at 0 C would move vc by
more than the 18 mV that the hold allows over 10 us at ff_hot.

Not mended. A held node needs a defined state for the first enable after power-up,
for example one set while the reference has never run, and the detector must not
depend on the divider's slow rebuild; both are open.
