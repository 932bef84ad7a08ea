Reference settling through its slow tail
========================================

The first state starter pulled vbias down through a 1/0.15 nfet of its own and let go at about 40% of the final current.
The constant-gm loop then brought vbias to its final value with a time constant of about 20 ns, because the replica's and the degenerated device's currents cross at a shallow angle.
At the slow corners the cores have a loop gain of only about 1.2 at the final current, so they did not grow while vbias was still 90 mV high.
On the schematic, code 3, a 20 ns ramp settled 103.2 ns (ss_hot) and 83.4 ns (ss_cold) after vdd reached 95% (supply_settle bench).
The starter was therefore made to hold the enable kick on instead, so that the kick's last 3 ns pull vbias below its final value.
A 0.42/0.15 hold device could not keep the RC node under the inverter's threshold against Rk (it stayed near 1.0 V), so it is 2/0.15.

On the extracted core the same tail came back.
The 1 pF on vbias went to vdd, so a 20 ns ramp pushed vbias up and the reference started during the ramp at more than half its current, which left the starter off.
vbias ended the ramp 90 mV above its final value and the tanks settled 133.5 ns (ss_cold), 123.8 ns (ss_hot) and 59.4 ns (tt) after vdd reached 95%.
The capacitor now goes to vss, which still keeps the gate swing off the replica but leaves vbias low after a fast ramp, so the reference settles from above its final current.
The 20 ns ramp then settles in 20.1 to 25.6 ns at the four corners (supply_settle bench, extracted core).
