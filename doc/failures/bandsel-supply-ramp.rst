Band search on a rising supply
==============================

bandsel opened its first count window 16 refclk cycles after it left reset, 183 to 198 ns after rst_n rose.
With rst_n released at the start of a 500 ns supply ramp and en tied high, the cores start only after the supply has settled, so the first window counted a core that was not yet running and the MSB was cleared whatever the frequency.
The logic testbench could not show this, because the model oscillated as soon as en was high.
With the model's envelope held until vdd had been above 95% for the delay measured on the qcore block, the case at tt with a 2.40 GHz target ended at code 1 (2.411 to 2.616 GHz) instead of code 2.

The search now starts by waiting for the prescaler.
It watches the same synchronised Gray count as its windows, and the settling wait of the MSB trial begins once that count moves, which after reset takes three pdiv edges.
Cores that give no pdiv cycle within 4096 refclk cycles (about 41 us) end the search with the pin code applied, done low and the cores returned to en.
The case now ends at code 2.
