Amplitude loop cycling at a fast, high-capacitance crossing
===========================================================

At ff_cold_caphigh (ff, 1.7 V, 0 C, resistors and capacitors high), code 0, vctrl high, the loop cycled at about 39 MHz, with the tank amplitude moving between 0.383 and 0.518 V over a 1 us run (long_run deck, schematic).
The closed loop was about as fast as the tank envelope (1/(2 pi 5 ns)), so the envelope's own lag and the loop's parasitic poles took its phase margin.

The detector gates now run in strong inversion (tank gates 0.42/1, reference 1.68/1 instead of 2/0.5 and 8/0.5), which lowers the detector's transconductance at the same tail current.
After a target step of about 10% at tt, code 0, vctrl high the amplitude now takes 52 ns to 63% and 111 ns to 90% of its change (amp_loop bench, extracted core), against about 20 ns to its new value before.
The same long_run on the extracted core holds 0.369 V and 7.30 mW to the end of the run at ff_cold_caphigh and 0.381 V at tt, both with settle_ns near -773 ns.
Cutting the tail current instead gave the same gain but slowed the descent from the full-current start (failure note "Amplitude loop too slow to leave its full-current start").
