Tuning and model frequencies read while the amplitude loop came down
====================================================================

Every tuning point and every block run of the model bench starts at the amplitude loop's full current, and the loop takes 80 to 100 ns to bring the amplitude down to its target; the frequency follows the amplitude by up to 2%.
The tuning bench read the last 10 ns of 50 ns runs, so at tt it gave 2.3424 GHz at code 2, vctrl = vdd/2, where the start-up bench's final value is 2.3180 GHz (1.05% high), and 0.7% high at both ends of code 0; the coverage rows therefore read the band too high (sign-off run of the macro on the extracted core).
The model bench's block runs read 70 to 80 ns, so the model ran 0.28 to 0.48% above the macro.

The tuning runs now last 100 ns and read 90 to 100 ns, and the block runs read 90 to 100 ns of 100 ns, after the descent. With the model bench so changed, the model runs 0.13 to 0.26% above the macro (`signoff sim signoff/qvco.toml model` at the four corners); the 10 ps steps that came in at the same time pay for the longer runs.
