Runs outside CI
===============

These runs are too long or too many for CI, which runs only the configurations in
signoff/. The macro simulates the extracted qcore (wiring capacitance, fingers merged)
with the coils, buffers and prescaler as netlists, as in the sign-off run; the block
benches simulate the schematic cells. Sections 1 to 5 were run on the core with the
amplitude loop, each with the `signoff sim` command that it names (the make targets'
commands, or a part of them where a section says so); section 6 is the record of the
release before the loop and was not run again. All of them ran with 5 ps steps, before the
sign-off's macro benches moved to 10 ps (0.13% lower frequency at tt, code 2), and
the crossings' startup and the mismatch run read the startup deck of that time. Failures are recorded as they came
out.

1. Start-up cases of the review (make review)
---------------------------------------------

benches/review.toml. settle_ns counts from the edge that each case names, and a figure
below zero says that the frequency and amplitude bounds held from before that edge.

* supply_ramp_long: vdd and vddd rise from 0 in 10 us with en tied to the supply
  through the pins' 1 kohm, code 3, vctrl held at the corner's nominal vdd/2 from a
  source referred to vss, a 100 uV seed when vdd reaches 95% (the supply_ramp_settle
  row's deck), at tt, ss_cold and ss_hot (`signoff sim benches/review.toml
  supply_ramp_long --corner tt,ss_cold,ss_hot --at code=3 --at ramp=10u`).
  settle_ns -1.45 ns (tt), -1.39 ns (ss_cold) and -1.54 ns (ss_hot): the macro has
  started and settled before vdd reaches 95%, at 5.05 to 6.15 mW. On the release
  before the amplitude loop the same run read -1.35, 39.15 and -1.59 ns.
* en_pulse, the deck before the gap sweep of section 7: en low for 1, 5 and 20 ns
  while running, code 3, vctrl 0.2 V, at tt and ss_hot; the edge is the return of en. settle_ns 2.5, 66.8 and 82.6 ns at tt and 4.4,
  60.0 and 69.1 ns at ss_hot. After 1 ns off the loop's state and the oscillation
  carry over. After 5 and 20 ns off the enable kick drives the amplitude above the
  target when en returns, the loop cuts the current, and the amplitude recovers from
  below over 60 to 80 ns: inside the 100 ns of the specification, but slower than the
  first start (29.1 ns at tt, code 3, vctrl 0.2 V). This is listed in the pending
  list (reenable_settle) and is not mended (failure note "Amplitude loop thrown off by
  the enable kick at a re-enable").
* long_run: 1 us after enable, code 0, vctrl = vdd - 0.2 V, at tt and at the crossing
  ff_cold_caphigh (ff, 1.7 V, 0 C, resistors and capacitors high), where the loop's
  first detector cycled (`signoff sim` of benches/review.toml with
  benches/crossing_corners.toml, long_run only). settle_ns counted from 800 ns reads
  -775.1 ns at tt and -775.0 ns at ff_cold_caphigh, and the peak of tank I stays
  within 0.1% of its last value from 300 ns to the end, so the loop does not squeg.
  Final amplitude 0.405 V (tt) and 0.393 V (ff_cold_caphigh), power 6.08 and
  7.46 mW. The supply_ramp case (1 us ramp) and long_run at the other corners and
  codes of the make target were not run again.

2. Mismatch at the slowest corner (make mismatch)
-------------------------------------------------

benches/mismatch.toml, startup at ss_hot, code 3, vctrl = vdd/2, 30 fixed-seed
samples of device and MIM mismatch.

* q_lag 88.47 to 91.45 degrees, every sample inside 85 to 95.
* settle_ns 19.7 to 23.7 ns, within the 70 ns budget.
* least output swing 82.5% of vdd (most 88.0%), above the 60% that the swing row asks
  of the nominal circuit. Before the amplitude loop the same run gave 45.1%, which was
  listed; with the loop the buffers see the held amplitude, and the miss is mended.
* tank amplitude 0.342 to 0.460 V, power 5.69 to 6.68 mW. The least sample lies
  under the 0.35 V that the tank_amplitude row asks of the nominal circuit. This is listed in
  the pending list (mismatch_ss_hot_amplitude) and is not mended.

3. Start-up loop gain (make loop-gain)
--------------------------------------

benches/loop_gain.py on core I alone, schematic cells with the drawn core's largest
tank wiring terms, code 3, vctrl 0.2 V, the amplitude loop at its full-current start
(vc at vdd). Loop gain 1.89 (tt), 1.62 (ss_cold), 1.47 (ss_hot) and 2.02 (ff_hot);
growth time constant 1.16, 1.72, 2.25 and 0.99 ns; core current 2.41, 1.72, 1.78 and
3.01 mA. With the constant-gm bias alone it was 1.53, 1.25, 1.22 and 1.75. The 1.5
budget is still missed at ss_hot and listed.

4. Range crossings (make crossings, macro startup only)
-------------------------------------------------------

Seven corners that the locked four do not cross (benches/crossing_corners.toml): ss
with res and cap low at 1.5 V and 0 C (ss_cold_caplow), ff at 1.5 V and 85 C with res
and cap low (ff_hot_low), ff at 1.7 V and 0 C with res and cap high
(ff_cold_caphigh), and sf and fs at 1.5 V at 0 C and at 85 C. Of the make target, only
the macro's startup was run again, on the extracted core at codes 0 and 3, vctrl
0.2 V (`signoff sim benches/crossings.toml startup --corner ... --at code=0,3 --at
vend=0`); the block benches, bias_settle and tuning at the crossings were not run
again, and their record below is of the release before the loop.

* startup: every case starts and settles in 11.7 to 43.5 ns (worst ff_cold_caphigh,
  code 0); Q lags by 89.62 to 89.88 degrees; least buffer swing 68.5%
  (ss_cold_caplow, code 0); frequency and amplitude within 0.032% and 98.7% of final
  from 100 ns. Power is 4.29 to 7.94 mW (most at ff_cold_caphigh, code 3), so the
  9.35 mW that ff_cold_caphigh drew at code 0 with the constant-gm bias, which was
  listed, is mended (7.40 mW now).
* The tank amplitude is 0.375 to 0.407 V at ss_cold_caplow, ff_cold_caphigh, fs_cold
  and fs_hot, but 0.348 V at ff_hot_low, code 3, 0.339 V at sf_hot and 0.313 V at
  sf_cold (code 0), under the 0.35 V that the tank_amplitude row asks at the locked
  corners. The lowest are the slow-NMOS crossings; the cause has not been analysed.
  The swing there is 79.5% of vdd or more. This is listed in the pending
  list (crossing_tank_amplitude) and is not mended.

Record of the release before the loop:

* varactor_cv: monotonic at every crossing, swing 206 to 257 fF, transition at vctrl
  0.83 to 1.04 V.
* capbank_block: steps of 134 to 182 fF (LSB) and 273 to 367 fF (MSB), Q at code 3
  30.7 (fs_hot) to 47.9, settling 3.6 to 7.6 ns with the wider drivers, idle current
  3.7 nA at most.
* buffer_block: swing from 0.1 V peak 51.7% (ss_cold_caplow) to 84.9%, the block
  budget of 80% missed as on the locked corners; power 239 to 913 uW.
* coupling: lag 26.6 to 35.1 degrees at code 2 for both coils, inside the 20 to 45
  degrees of the coupling rows.
* tuning: every crossing covers 2.4 to 2.6 GHz with no gap; lowest frequency 2.119
  (ff_cold_caphigh) to 2.313 GHz (ff_hot_low), highest 2.703 (ff_cold_caphigh) to
  2.867 GHz (ss_cold_caplow).
* bias_settle: 8.4 to 20.8 ns, above the 15 ns budget in 7 of 14 cases.

5. Array settling after a code change (make code-step)
------------------------------------------------------

benches/review.toml, code_step: the macro runs at code 1, vctrl = vdd/2, from its
enabled operating point, and at 100 ns b1 rises and b0 falls together (100 ps edges
through 1 kohm), as the band-select search does between its trials.
array_settle_ns counts from the step until tank I's frequency stays within 1% of its
final value and both tank amplitudes at 90% of theirs or more.

=========  ==============  ==============  ==================
Corner     Before (GHz)    After (GHz)     Array settling
=========  ==============  ==============  ==================
tt         2.4287          2.3181          13.5 ns
ss_cold    2.3670          2.2486          16.4 ns
ss_hot     2.3598          2.2433          14.4 ns
ff_hot     2.5103          2.4020          10.6 ns
=========  ==============  ==============  ==================

Before the amplitude loop the same run gave 11.8, 26.5, 23.2 and 5.8 ns; the first
array drivers gave 58.8 ns at ss_cold (failure note "Oscillation stopped by an array
code change"). The search's 16-cycle wait (154 ns at least) covers the settling.
These figures hold for a step made 100 ns after a start from the enabled operating
point, while the amplitude loop is still settling; a step made after an enable from
the disabled state takes longer, still inside that wait.

6. The MSB gate fault and the model
-----------------------------------

tests/faults/msb_gate.patch applied to a copy of the project, qcore redrawn and
extracted, then `signoff sim signoff/qvco.toml model --corner tt,ff_hot`. With the MSB
switch gate on vss the model's code 2 runs at 2.506 GHz instead of 2.336 GHz at tt and
at 2.585 instead of 2.435 GHz at ff_hot, and code 3 at 2.384 instead of 2.240 GHz (tt)
and 2.470 instead of 2.341 GHz (ff_hot), while codes 0 and 1 stay within 0.1%. The
model follows the faulty macro, so model_freq still reads 0.047% (tt) and 0.004%
(ff_hot). At ss_cold and ss_hot codes 2 and 3 do not oscillate under this fault (the
sign-off's fault run), so the model bench was not run there. With the amplitude loop and 50 ns tuning
runs they gave values, but in the 100 ns tuning runs of the sign-off they stop again at
ss_hot, so the fault stays listed. The model bench of these runs derived a new card
from the faulty block, which is why the model followed the fault; the model bench now
runs the committed card against the macro, and was not run again under the fault.

7. Re-enable after a gap (make review, en_pulse)
-----------------------------------------------

benches/en_pulse.sp runs the macro with en high for 400 ns, low for the gap and high
again for 200 ns, code 0 or 3, vctrl = vdd/2, 10 ps steps, with the start-up bench's
seed at both rising edges, and measure.startup reads the figures from the second edge
(`signoff sim benches/review.toml en_pulse --corner tt,ss_cold,ss_hot,ff_hot --at
code=0,3 --at vend=0.5 --at off_ns=1,5,20,100,300,1000,3000`, and the same with
off_ns=10000 once the deck let the step grow in the gap, extracted core). Each
cell gives settle_ns, read both ways, and amp_pct, the specification's least amplitude
from 100 ns after the edge as a share of final.

=========  ====  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Corner     Code  1 ns         5 ns         20 ns        100 ns       300 ns       1 us         3 us         10 us
=========  ====  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
tt         0     2.3/99.8     76.1/96.0    91.6/92.1    127.3/79.4   128.7/80.1   64.5/94.0    78.8/98.3    81.5/98.5
tt         3     2.3/99.9     64.2/97.2    79.7/94.1    121.5/83.3   123.2/83.6   65.3/96.0    83.6/98.9    86.7/99.4
ss_cold    0     2.5/99.8     58.1/97.2    70.6/94.3    126.0/83.3   138.8/77.7   59.6/92.6    94.7/98.7    101.6/99.0
ss_cold    3     3.0/99.9     24.6/97.6    53.0/95.8    113.0/87.9   128.3/84.3   61.1/96.6    95.8/99.9    100.0/99.5
ss_hot     0     2.5/99.9     71.8/94.9    81.7/93.1    107.8/88.8   93.5/90.5    94.5/99.9    126.4/99.5   128.2/99.0
ss_hot     3     2.9/99.9     31.9/96.8    36.2/95.7    39.8/93.0    42.9/93.8    64.5/99.9    94.2/99.7    88.8/99.3
ff_hot     0     2.2/99.8     87.3/93.1    98.9/90.3    101.8/89.8   58.8/95.4    92.8/99.9    103.0/99.8   102.3/99.6
ff_hot     3     1.9/99.8     71.6/96.6    84.4/93.7    103.8/89.2   51.6/94.7    92.0/99.9    101.9/99.8   101.1/99.5
=========  ====  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========

After 100 and 300 ns off the re-enable misses 100 ns in 11 of the 16 runs (39.8 to
138.8 ns), and the amplitude 100 ns after the edge is 77.7 to 89.8% of final at tt,
ss_cold and, after 100 ns, ss_hot code 0 and ff_hot, under the specification's 90%.
After 3 us, where Mh has pulled vc back to vdd (the hold bench reads 292 to 832 mV of
drift over 10 us), the start is the full-current one of a first enable and reads 78.8
to 126.4 ns. A gap of 1 ns leaves the tanks ringing and settles in 1.9 to 3.0 ns. The
10 us gap starts as the 3 us gap does and settles in 81.5 to 128.2 ns, 5 of 8 runs
over 100 ns. The runs up to 3 us held 10 ps steps throughout; for the 10 us gap the
deck puts a breakpoint every 40 ps only while the tanks oscillate and lets the step
grow to 1 ns in the gap, which reads within 3 ns of the fixed steps at tt, code 3
(76.6 against 79.7 ns after 20 ns off, 122.9 against 123.2 ns after 300 ns) and takes
about 2 minutes a run instead of about 25.
The runs that miss stand under reenable_gap_sweep in the pending list.

8. Final window (make review, long_run)
---------------------------------------

The rows' final window was checked against a longer run at the two slow corners
(`signoff sim benches/review.toml long_run --corner ss_cold,ss_hot --at code=0 --at
vend=0.5`, 1 us at 5 ps steps, extracted core). Over 180 to 200 ns the tank amplitude
reads 1.6% (ss_cold) and 2.8% (ss_hot) below its value at 590 to 610 ns, tanks I and Q
alike, and the frequency 0.01% below, so the amplitude of that window is not final
within 1% at these corners. It stands as final_window_long_run in the pending list.
