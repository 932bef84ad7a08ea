Runs outside CI
===============

These runs are too long or too many for CI, which runs only the configurations in
signoff/. Each was run once on the design as committed with this record, and each
section names its make target. The macro simulates the extracted qcore (wiring
capacitance, fingers merged) with the coils and buffers as netlists, as in the
sign-off run; the block benches simulate the schematic cells. Failures are recorded
as they came out.

1. Start-up cases of the review (make review)
---------------------------------------------

benches/review.toml, at tt and ss_hot, vctrl 0.2 V. settle_ns counts from the enable
edge that each deck names, and a figure below zero says that the frequency and
amplitude bounds held from before that edge.

* supply_ramp: supply and en rise together over 1 us, so the enable kick passes only
  about 5 mV and the bias starts through its starter; the edge is the end of the
  ramp. The macro starts at every case: settle_ns -56.8 (tt, code 0), -48.7 (tt,
  code 3), -25.2 (ss_hot, code 0) and 9.6 ns (ss_hot, code 3), with the same final
  frequency, swing and power as from an enable edge.
* en_pulse: en low for 1, 5 and 20 ns while running, code 3; the edge is the return
  of en. settle_ns 2.7, 10.0 and 12.1 ns at tt and 4.3, 8.6 and 10.1 ns at ss_hot,
  within the 20.0 ns that code 3 needs from a cold enable at ss_hot.
* long_run: 1 us after enable, the edge given at 800 ns. settle_ns -792.7 and
  -790.8 ns at tt (codes 0 and 3) and -786.1 and -780.0 ns at ss_hot, so frequency
  within 1% and amplitude within 90% of the 980 to 1000 ns values held from 7 to
  20 ns after enable to the end of the microsecond: the self-biased reference does
  not squeg.

2. Mismatch at the slowest corner (make mismatch)
-------------------------------------------------

benches/mismatch.toml, startup at ss_hot, code 3, vctrl = vdd/2, 30 fixed-seed
samples of device and MIM mismatch.

* settle_ns 18.2 to 62.9 ns (sigma 8.2 ns); the worst sample (21) settles at
  62.9 ns with Q lagging by 89.2 degrees, within the 70 ns budget and the 100 ns of
  the specification.
* q_lag 85.0 to 95.8 degrees (sigma 2.8 degrees); three samples (1, 16 and 19, at
  95.5, 95.8 and 95.5 degrees) fall outside 85 to 95 degrees. The specification's
  quadrature row reads mismatch at tt (3.3 degrees at three sigma, sign-off run) and
  is met there; at ss_hot the spread is about 2.5 times wider. This miss is listed
  in the pending list (mismatch_ss_hot_lag) and is not mended yet. The same widening
  shows on the schematic: `make schematic` ran the quadrature bench's 30 samples at
  every locked corner, and the mean -/+ 3 sigma is -4.1 to 2.7 degrees at tt and
  -2.8 to 1.6 at ff_hot, but -6.1 to 5.1 at ss_hot and -8.7 to 7.5 degrees at
  ss_cold.
* least swing over the samples 61.1%, power 4.3 to 5.6 mW.

3. Start-up loop gain (make loop-gain)
--------------------------------------

benches/loop_gain.py on core I alone, schematic cells with the drawn core's largest
tank wiring terms, code 3, vctrl 0.2 V. Loop gain 1.52 (tt), 1.25 (ss_cold), 1.22
(ss_hot) and 1.74 (ff_hot); growth time constant 2.1, 4.6, 5.1 and 1.4 ns. The 1.5
budget is missed at the slow corners and listed; the start-up decision, section 6,
gives the reasons.

4. Range crossings (make crossings)
-----------------------------------

Seven corners that the locked four do not cross (benches/crossing_corners.toml): ss
with res and cap low at 1.5 V and 0 C (ss_cold_caplow), ff at 1.5 V and 85 C with res
and cap low (ff_hot_low), ff at 1.7 V and 0 C with res and cap high
(ff_cold_caphigh), and sf and fs at 1.5 V at 0 C and at 85 C. The block benches run on
the schematic cells (benches/crossings_blocks.toml), the macro's startup and
bias_settle on the extracted core (benches/crossings.toml) at codes 0 and 3, vctrl
0.2 V, and tuning there over every code and the control range.

Blocks:

* varactor_cv: monotonic at every crossing, swing 206 to 257 fF, transition at vctrl
  0.83 to 1.04 V.
* capbank_block: steps of 134 to 182 fF (LSB) and 273 to 367 fF (MSB), Q at code 3
  30.7 (fs_hot) to 47.9, settling 8.8 to 20.4 ns, idle current 3.7 nA at most.
* buffer_block: swing from 0.1 V peak 49.6% (ss_cold_caplow) to 87.6%, the block
  budget of 80% missed as on the locked corners; power 212 to 834 uW.
* coupling: lag 26.6 to 35.1 degrees at code 2 for both coils, inside the 20 to 45
  degrees of the coupling rows.
* loop_gain: 1.37 (fs_hot) to 1.64 (ss_cold_caplow); below the 1.5 budget at sf_cold,
  sf_hot, fs_cold and fs_hot (1.37 to 1.45), as listed for the slow corners.

Macro:

* startup: every case starts and settles in 6.7 to 14.1 ns (worst fs_cold, code 0);
  Q lags by 89.28 to 89.93 degrees; least buffer swing 90.7% (fs_hot, code 3);
  frequency and amplitude within 0.0016% and 99.95% of final from 100 ns. Power is
  8.97 mW at ff_cold_caphigh, code 0 (1.7 V, 0 C), the highest seen; the power row
  of the specification reads tt only.
* tuning: every crossing covers 2.4 to 2.6 GHz with no gap; lowest frequency 2.120
  (ff_cold_caphigh) to 2.313 GHz (ff_hot_low), highest 2.704 (ff_cold_caphigh) to
  2.867 GHz (ss_cold_caplow), so at least 3.6% of margin at the bottom and 4.0% at
  the top.
* bias_settle: 8.4 to 20.8 ns, above the 15 ns budget in 7 of 14 cases (worst
  ff_cold_caphigh, code 3), as listed for the locked corners; lowest n+ node
  -0.110 V, highest p+ node 0.035 V below vdd (fs_hot), inside both junction rows.
