Runs outside CI
===============

These runs are too long or too many for CI, which runs only the configurations in
signoff/. Each was run once on the design as committed with this record (with the
prescaler, the AC-coupled buffer output stage and the wider array drivers), and each
section names its make target. The macro simulates the extracted qcore (wiring
capacitance, fingers merged) with the coils, buffers and prescaler as netlists, as in
the sign-off run; the block benches simulate the schematic cells. Failures are recorded
as they came out.

1. Start-up cases of the review (make review)
---------------------------------------------

benches/review.toml, at tt and ss_hot, vctrl 0.2 V. settle_ns counts from the enable
edge that each deck names, and a figure below zero says that the frequency and
amplitude bounds held from before that edge.

* supply_ramp: supply and en rise together over 1 us, so the enable kick passes only
  about 5 mV and the bias starts through its starter; the edge is the end of the
  ramp. The macro starts at every case: settle_ns -56.4 (tt, code 0), -49.2 (tt,
  code 3), -24.8 (ss_hot, code 0) and 11.1 ns (ss_hot, code 3), with the same final
  frequency, swing and power as from an enable edge.
* en_pulse: en low for 1, 5 and 20 ns while running, code 3; the edge is the return
  of en. settle_ns 2.7, 10.0 and 12.6 ns at tt and 4.3, 8.6 and 10.1 ns at ss_hot,
  within the 20 ns that code 3 needs from a cold enable at ss_hot.
* long_run: 1 us after enable, the edge given at 800 ns. settle_ns -792.7 and
  -790.8 ns at tt (codes 0 and 3) and -786.1 and -779.9 ns at ss_hot, so frequency
  within 1% and amplitude within 90% of the 980 to 1000 ns values held from 7 to
  20 ns after enable to the end of the microsecond: the self-biased reference does
  not squeg.

2. Mismatch at the slowest corner (make mismatch)
-------------------------------------------------

benches/mismatch.toml, startup at ss_hot, code 3, vctrl = vdd/2, 30 fixed-seed
samples of device and MIM mismatch.

* q_lag 87.9 to 91.9 degrees (sigma 0.88 degrees), every sample inside 85 to 95.
  With the output stage biased from the first stage the same run gave 82.4 to 101.5
  degrees (sigma 4.0) and six samples outside, while the tanks stayed within 0.3
  degrees of quadrature. The three attempts that led to the AC-coupled, self-biased
  output stage are recorded in the failure note "Buffer phase spread under mismatch
  at ss_hot".
* settle_ns 18.2 to 32.7 ns, within the 70 ns budget and the 100 ns of the
  specification.
* least swing over the samples 45.1% of vdd (sigma 9.4 points, nominal 74.4%),
  power 4.1 to 5.9 mW. The swing row reads the nominal circuit (63.6% least, at
  ss_cold) and is met, but 60% is not held under mismatch at ss_hot. The record
  before the prescaler was added gave 61.1% here. This is listed in the pending list
  (mismatch_ss_hot_swing) and is not mended.

3. Start-up loop gain (make loop-gain)
--------------------------------------

benches/loop_gain.py on core I alone, schematic cells with the drawn core's largest
tank wiring terms, code 3, vctrl 0.2 V. Loop gain 1.53 (tt), 1.25 (ss_cold), 1.22
(ss_hot) and 1.75 (ff_hot); growth time constant 2.1, 4.6, 5.0 and 1.4 ns. The 1.5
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
  30.7 (fs_hot) to 47.9, settling 3.6 to 7.6 ns with the wider drivers, idle current
  3.7 nA at most.
* buffer_block: swing from 0.1 V peak 51.7% (ss_cold_caplow) to 84.9%, the block
  budget of 80% missed as on the locked corners; power 239 to 913 uW.
* coupling: lag 26.6 to 35.1 degrees at code 2 for both coils, inside the 20 to 45
  degrees of the coupling rows.
* loop_gain: 1.36 (fs_hot) to 1.62 (ss_cold_caplow); below the 1.5 budget at sf_cold,
  sf_hot, fs_cold and fs_hot (1.36 to 1.44), as listed for the slow corners.

Macro:

* startup: every case starts and settles in 6.7 to 14.1 ns (worst fs_cold, code 0);
  Q lags by 89.59 to 90.04 degrees; least buffer swing 84.5% (ss_cold_caplow, code
  3); frequency and amplitude within 0.0016% and 99.95% of final from 100 ns. Power is
  9.35 mW at ff_cold_caphigh, code 0 (1.7 V, 0 C), above 9 mW; the power row of the
  specification reads tt only, where it is met. The crossing is listed in the pending
  list (crossing_power_ff_cold) and is not mended.
* tuning: every crossing covers 2.4 to 2.6 GHz with no gap; lowest frequency 2.119
  (ff_cold_caphigh) to 2.313 GHz (ff_hot_low), highest 2.703 (ff_cold_caphigh) to
  2.867 GHz (ss_cold_caplow), so at least 3.6% of margin at the bottom and 4.0% at
  the top.
* bias_settle: 8.4 to 20.8 ns, above the 15 ns budget in 7 of 14 cases (worst
  ff_cold_caphigh, code 3), as listed for the locked corners; lowest n+ node
  -0.109 V, highest p+ node 0.035 V below vdd (fs_hot), inside both junction rows.

5. Array settling after a code change (make code-step)
------------------------------------------------------

benches/review.toml, code_step: the macro runs at code 1, vctrl = vdd/2, from its
enabled operating point, and at 100 ns b1 rises and b0 falls together (100 ps edges
through 1 kohm), as the band-select search does between its trials.
array_settle_ns counts from the step until tank I's frequency stays within 1% of its
final value and both tank amplitudes at 90% of theirs or more.

With the first array drivers the oscillation collapsed at the step and started again,
and the array settled in 58.8 ns at ss_cold, 21.5 ns at tt, 49.9 ns at ss_hot and
11.0 ns at ff_hot on the extracted core, against the 50 ns budget of the architecture.
Three changes of the array were run on the schematic first. They are recorded, with
the cause, in the failure note "Oscillation stopped by an array code change". The
first of them, second driver inverters of 4/0.5 and 2/0.5 in both bits, is now drawn.
The table below gives the run on the extracted core with it.

=========  ==============  ==============  ==================
Corner     Before (GHz)    After (GHz)     Array settling
=========  ==============  ==============  ==================
tt         2.4521          2.3363          11.8 ns
ss_cold    2.3717          2.2549          26.5 ns
ss_hot     2.3668          2.2518          23.2 ns
ff_hot     2.5464          2.4344          5.8 ns
=========  ==============  ==============  ==================

The step still forward-biases junctions in the array for a few nanoseconds on the
schematic: the MSB switch gate falls to -0.61 V (below -0.2 V for 1.8 ns), the LSB
switch nodes to -0.33 V for 0.3 ns, and the LSB switch gate rises 0.31 V above vdd
for 3.7 ns. No row reads these, and the search's 16-cycle wait (154 ns at least)
covers the settling.

6. The MSB gate fault and the model
-----------------------------------

tests/faults/msb_gate.patch applied to a copy of the project, qcore redrawn and
extracted, then `signoff sim signoff/qvco.toml model --corner tt,ff_hot`. With the MSB
switch gate on vss the model's code 2 runs at 2.506 GHz instead of 2.336 GHz at tt and
at 2.585 instead of 2.435 GHz at ff_hot, and code 3 at 2.384 instead of 2.240 GHz (tt)
and 2.470 instead of 2.341 GHz (ff_hot), while codes 0 and 1 stay within 0.1%. The
model follows the faulty macro, so model_freq still reads 0.047% (tt) and 0.004%
(ff_hot). At ss_cold and ss_hot codes 2 and 3 do not oscillate under this fault (the
sign-off's fault run), so the model bench was not run there.
