Held bias line moved by the tanks at a re-enable
================================================

To start every re-enable at the loop's operating current, vbias was split from the
reference by a transmission gate that opens while en is low, with Cd on the cores'
side, and vc was held behind a second gate with Mh removed (option 13 of the
Amplitude decision, a scratch copy of the extracted core, reenable deck).
The held vbias keeps the core PMOS on during the gap, so the tanks rise to vdd, and
their common mode couples through the PMOS gate capacitors onto the held line, which
moved from 0.53 to 0.81 V at tt and from 0.37 to 0.63 V at ss_cold over 300 ns.
The charge returns when the tanks fall at the edge, so vbias was back at 0.53 V
5 ns after it.
The tanks' fall itself excites them to 1.8 to 2.2 times the target, however the bias
stands, and the gate between the detector and vc dumped the floating detector node's
charge onto vc (0.1 V at tt) as it closed.
The re-enables settled in 97 to 125 ns at tt and ss_cold.

Not mended in qcore. In the later candidates vc is no longer switched, the divider is
isolated at both ends, the tail mirror takes its gate from the reference side, and
the blanking covers the excited tanks (options 17 to 19, 21 and 23).
