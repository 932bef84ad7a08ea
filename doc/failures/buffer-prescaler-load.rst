Buffer swing lost to the prescaler taps
=======================================

With the prescaler on out_ip and its three dummy loads on the other phases, every buffer output carries about 2.5 fF more (the input gate and 1 fF of estimated wiring).
At ss_cold, code 3, the least output swing fell from 66.7% to 60.9% of vdd at vctrl = vdd/2 (startup bench, extracted core), 0.9 points over the 60% limit, and to 58.8% at vctrl = vdd - 0.2 V, which no row reads.
The output stage (M4 10/0.35 behind the M7 header, M5 3/0.15) was slew-limited at ss_cold, so the swing fell by about 1.7 points for each added femtofarad.

The output stage is now M4 12/0.35 and M5 3.5/0.15.
At ss_cold, code 3, the swing is 63.2% at vdd/2 and 61.4% at vdd - 0.2 V, with a duty cycle of 38 to 40%, and tt power at code 0, vctrl = vdd - 0.2 V rose from 8.04 to 8.17 mW (scratch runs of the startup bench on the extracted core).
M4 14/0.35 brought the duty cycle at ss_cold to 48 to 51% but the swing back down to 60.2%, because the wider device loads the first stage's output.

The output stage was later AC-coupled and self-biased (failure note "Buffer phase spread under mismatch at ss_hot"), with M4 10/0.35 and M5 5.5/0.15, which gives 63.6% at ss_cold, code 3.
