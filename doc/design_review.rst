Design review
=============

The results of sections 1 to 4 are those of the sign-off runs of the releases before
the amplitude loop was built into qcore (constant-gm core bias); they were not run
again. Sections 5 and 6 give the figures of the core with the amplitude loop.

1. Findings and their cover
---------------------------

The plan was reviewed before design work by hand calculation, and a second set of
cases was worked through the band-select plan later. The table below gives each
finding with its failing case, severity, fix, the test or run that covers it and its
result now. Results name the run that made them. Since qcore was drawn they come from
the sign-off run on the extracted core (`signoff run signoff/qvco.toml`) unless a row
says schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 18 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - DR1
     - Varactor gates tied to the tank sit at one lvt Vgs and stay in depletion over the control range, so the bands collapse at ss_cold.
     - blocker
     - Gates AC-coupled through cap_mim_m3_1 and biased through res_high_po so the C-V transition lies inside the control range.
     - benches/varactor_cv.sp at three corners; tuning row at every corner with the vctrl of each point printed.
     - C-V monotonic at all three corners, transition at vctrl 0.96 V (tt), 0.84 V (ss_cold) and 1.09 V (ff_hot), swing 0.21 to 0.25 pF; coverage met at every corner with each point's vctrl printed
   * - DR2
     - The tail-less DC-coupled pair's current follows vdd minus two thresholds, so it either fails to start at ss_cold or exceeds the power budget at tt.
     - blocker
     - Measured first; the rule failed, so the PMOS gates are AC-coupled and biased from the pbias replica.
     - benches/dc_pair.sp at tt and ss_cold (the bias decision note); startup and power rows.
     - rule failed (DC pair on the schematic: no start-up at ss_cold, 2.1 mA at tt); with pbias every code settles at every corner (least amplitude 99.95% of final) and power at tt is 7.70 mW at code 0
   * - DR3
     - With in-phase coupling both phase orders grow alike, so a part can settle with Q leading.
     - serious
     - 10 ohm and 3 pF at each core source delay the injected current, which favours Q lagging.
     - Project rows sequence_start and sequence_reenable at every corner, codes 0 and 3, both vctrl ends.
     - coupling rows coupling_a and coupling_b: 28.0 to 43.2 degrees lag over the four corners at code 2; both sequence rows met at every corner, 89.57 to 89.86 degrees
   * - DR4
     - A model centred on the LC frequency misses the oscillation by m/2Q (2.3 to 4.6%).
     - serious
     - Code frequencies and gain from block runs of qcore with both coils and the buffers' load.
     - model_freq row at every corner, with f_osc against the loaded tank's LC frequency printed per code by the model bench.
     - met: model within 0.011% of the extracted macro at code 2, vctrl = vdd/2; f_osc lies 2.7 to 4.0% above the LC frequency
   * - DR5
     - The capacitance table did not sum and the MIM corner was understated, which left about 1% of coverage at ff_hot.
     - serious
     - Coverage budgeted on the oscillation frequency with 3% at both ends.
     - tuning at every corner; tuning at the seven range crossings (make crossings).
     - coverage met: lowest frequency 2.320 GHz at ff_hot, highest 2.683 GHz at ss_hot, no gap, so 3.3% of margin at the bottom and 3.2% at the top; at the crossings at least 3.6% and 4.0% (Runs outside CI, section 4)
   * - DR6
     - A tuning point stepped through the 200 ns vctrl filter reads only a quarter of its step, so gap_mhz fails a design that covers the band.
     - serious
     - Every tuning point starts from its own enabled operating point with code and vctrl held, and is measured over its last 10 ns.
     - tests/test_measure_tuning.py and tests/test_measure_startup.py (stepped-frequency records); tuning bench prints every vctrl.
     - extractor tests pass; tuning at tt, code 2, vctrl 0.799 V reads 2.3902 GHz against 2.3823 GHz from the 200 ns startup run (0.33% apart)
   * - DR7
     - The halved-MSB fault is caught by no row, and reversed secondaries lock at 0 or 180 degrees rather than with Q leading.
     - serious
     - Faults restated: coil B's primary swapped, caught by function_tt; MSB gate tied to vss in the third step.
     - Faults coil_b_swapped and fault_msb_gate in signoff/qvco.toml.
     - coil B: function_tt reads 360.0 degrees at codes 0, 2 and 3 with coil B swapped, and the second entry fails coupling_b (CR3). MSB gate: a listed miss (TR1)
   * - DR8
     - The band search with en low, en toggled, a window opened before start-up, or refclk stopped, ends on a wrong code.
     - serious
     - bandsel holds the cores and prescaler on during the search, waits 16 refclk cycles after each code change, raises done only when both bits are decided and leaves the pin code in force without refclk.
     - logic_bench cases power-up with en low, en toggled in a trial, refclk stopped and manual changed mid-search; make code-step on transistors.
     - logic_bench met (no failure); the code step from 1 to 2 settles in 26.5 ns at ss_cold, inside the 16-cycle wait (TR3)
   * - DR9
     - A shared switched ground couples the cores' currents in phase and costs 1 to 2 degrees of quadrature.
     - serious
     - One footer per core (enable block) and 101 pF of vdd decoupling in the macro, vdd fed through 1 ohm.
     - function rows at every corner.
     - function met at every corner, 89.56 to 89.80 degrees with no mismatch
   * - DR10
     - The locked rows imply about 230 CPU minutes.
     - minor
     - Bench times measured and recorded.
     - The bench time table in the README.
     - the whole CI run takes 23 minutes 42 seconds on 8 cores (112 CPU minutes), every macro row on the extracted core, the model, the logic's flow and four planted faults; per-bench times in the README
   * - DR11
     - power_mw and i_ua read only vdd.
     - minor
     - Both sum vdd and vddd.
     - startup and disabled benches.
     - done; at ff_hot the disabled current is 0.55 uA from vdd and vddd together
   * - DR12
     - At ss_cold a buffer input sees about 0.13 V peak, so 60% swing is not assured.
     - minor
     - Buffer sized for 80% swing from 0.1 V peak at ss_cold.
     - benches/buffer_block.sp at ss_cold; buffer_swing row at every corner.
     - macro swing met at every corner (least 66.7% at ss_cold, code 3); the block budget of 80% from 0.1 V peak was not met on the schematic block bench (47% at ss_cold) after the stages were narrowed for power
   * - DR13
     - Breaking the buffer loop inside its feedback resistor with one injection misreads the loop gain.
     - minor
     - Tian's double injection with the DC path kept, on a probe copy of the buffer netlist.
     - buffer_loop row at every corner.
     - phase margin 70.4 to 77.5 degrees; the step-response check (2.8% overshoot at tt) was run on the first buffer sizing and not repeated after the stages were changed
   * - BS1
     - A successive search rounds one way, so at 2.40 GHz it can keep a code whose range does not reach the target.
     - serious
     - vctrl held at vdd/2 during the search and the comparison offset by half an array step, which picks the nearest code; the testbench checks that the chosen code's range holds the target.
     - logic_bench: targets 2.40 to 2.60 GHz in 50 MHz steps with the model cards of the four corners, each checking that the chosen code's range holds the target.
     - met at every target and corner; the offset is 4 counts, since half a step alone fails at ff_hot (TR2)
   * - BS2
     - If refclk stops during the search, the cores stay forced on with en low and draw about 5 mA.
     - serious
     - A timeout counted on the prescaler output returns the cores to en and applies the pin code.
     - logic_bench case refclk_stopped, which checks that en_core follows en low and prun falls after the timeout, so the macro is in the state that the disabled row reads.
     - met: the timeout hands the cores back to en after 64 prescaler cycles (about 0.4 us); no transistor run of the logic, whose outputs then equal those of the disabled bench
   * - BS3
     - No row checks that the transistor prescaler divides by 16 at slow corners from a 60% swing.
     - serious
     - A project row simulating the prescaler driven by the real buffer at every corner, code 0 and the highest vctrl, requiring 16 input cycles per output cycle.
     - Project rows prescaler_divide_min and prescaler_divide_max at every corner.
     - met: 16 input cycles in every output cycle at every corner, 2.68 to 2.87 GHz
   * - BS4
     - Neither the target count nor the refclk frequency is defined, so a user's refclk can select a code that misses the wanted frequency.
     - serious
     - refclk defined as the wanted output frequency divided by 25 (96 to 104 MHz), with the wait, window and target derived from it and stated in the pin table.
     - Pin table of the datasheet; logic_bench drives refclk at target/25.
     - met: target 100 counts in a 64-cycle window, wait 16 cycles, offset 4 counts, stated in the datasheet

2. Review of the first circuit
------------------------------

The first circuit, which met every transistor row at tt, ss_cold and ff_hot on the
schematic, was run at crossings of the specification's ranges and read through. Its
findings, CR1 to CR7, are below with the test or run that covers each and its result
now. Results come from the sign-off run on the extracted core (`signoff run
signoff/qvco.toml`, qcore extracted with its wiring capacitance, buffers and coils
as netlists) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 16 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - CR1
     - ss process, 1.5 V, 85 C had not been run; there code 3 did not oscillate by 180 ns and code 2 settled at 150 ns.
     - blocker
     - The locked fourth corner ss_hot (res and cap high); the causes CR2 and CR6 mended.
     - Every locked row at ss_hot; startup at codes 0, 2 and 3.
     - every transistor row met at ss_hot; settle_time 13.5 to 21.7 ns there (worst code 0, vctrl = vdd/2), function 89.77 to 89.79 degrees
   * - CR2
     - The enable transient: the tank common mode falls from 1.1 to 1.46 V to 0.6 V at enable, driving the array switch nodes to -0.64 V and holding the bias nodes 40 to 80 ns from their final values.
     - blocker
     - An enable kick in pbias, a faster reference, stiffer varactor and array bias, and clamps gated by the bit pins (the start-up decision).
     - Project rows bias_settle, bias_low and bias_high from benches/bias_settle.sp at every corner, codes 0 and 3.
     - bias nodes settle in 8.1 to 18.8 ns (worst ss_cold, code 0), so the 15 ns budget is missed and listed with its figure; lowest node -0.106 V (limit -0.2 V); highest node with a p+ junction 0.127 V below vdd (limit 0.2 V above)
   * - CR3
     - coil_b_swapped was not caught cleanly: at code 3 the outputs did not toggle by 200 ns, so function_tt had no value.
     - serious
     - A coupling bench with project rows coupling_a and coupling_b at every corner, and a second fault entry aimed at coupling_b.
     - The faults check of the sign-off run.
     - both entries caught: function_tt reads 360.0 degrees at codes 0, 2 and 3 (the cores lock in phase), and coupling_b reads -93 to -116 degrees against 20 to 45; the listed miss was removed
   * - CR4
     - The least buffer swing at ss_cold was 62.3%, 2.3 points over the limit.
     - minor
     - Buffer output stage widened; on the extracted core the PMOS gate coupling raised to 11 x 11 (failure note "Band and swing lost to the drawn core's wiring").
     - buffer_swing at every corner; duty cycle printed by startup.
     - least swing 66.7% at ss_cold, code 3 (budget 65%); duty cycle 38 to 40% at ss_cold, code 3
   * - CR5
     - The tuning gain varies about 3.5 times over the control range, so a model with one gain per code misses away from mid range.
     - minor
     - The model carries frequency against vctrl per code from five or more points.
     - model_freq (model not built yet); tuning points printed.
     - open, in the pending list (model)
   * - CR6
     - Growth at the slow corners was a quarter of tt's: envelope time constant 17 to 25 ns at ss_cold and ss_hot against 4.7 ns at tt.
     - serious
     - Measured; the bias settling, not the device gm, held the slow corners back, so the enable kick and faster reference were chosen (the start-up decision).
     - make loop-gain (benches/loop_gain.py, one core, schematic blocks with the drawn core's tank wiring); settle_time row.
     - growth time constant 2.1 ns (tt), 4.6 ns (ss_cold), 5.1 ns (ss_hot), 1.4 ns (ff_hot); loop gain 1.52, 1.25, 1.22 and 1.74, so the 1.5 budget is missed at the slow corners and listed; settle_time met with 27.8 ns worst (ss_cold, code 0, vctrl = vdd/2) against 70 ns
   * - CR7
     - The power row reads vctrl = vdd/2 only; at tt, code 0, vctrl = vdd - 0.2 V the macro drew 8.75 mW.
     - serious
     - Project row power_range at tt, codes 0 and 3, both vctrl ends.
     - power_range.
     - 7.97 mW worst (code 0, vctrl = vdd - 0.2 V), within the 8.3 mW budget on the extracted core; the schematic drew 8.42 mW there

3. Review of the start-up mend
------------------------------

The start-up mend (enable kick, faster self-biased reference, clamps gated by the
bit pins) was reviewed before it was built against the specification, the plan and
the start-up decision note, hunting for failures in start-up, limits and budgets.
The findings, SR1 to SR10, are below with their cover and result. Results come from
the sign-off run on the extracted core or from the runs outside CI (Runs outside CI,
sections 1 to 4), as each row says.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 16 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - SR1
     - The kick settles the bias but leaves the small-signal loop gain at the slow corners near 1.2 to 1.3, below the 1.5 budget, so growth there still depends on the settled bias.
     - serious
     - Measure it per corner; the budget is kept and its miss listed if more gm costs the tt power budget.
     - make loop-gain; settle_time row.
     - loop gain 1.25 (ss_cold) and 1.22 (ss_hot), listed as loop_gain_budget; settle_time met, 27.8 ns worst
   * - SR2
     - Start-up leans on the enable edge. With en tied to a rising supply the RC kick sees no edge, and the reference must leave its zero-current state through the weak starter alone.
     - serious
     - Keep the starter; show a start on a supply ramp.
     - supply_ramp in make review (1 us ramp, en with the supply).
     - starts at tt and ss_hot, codes 0 and 3; settled 9.6 ns after the ramp's end at worst (ss_hot, code 3)
   * - SR3
     - The array clamps are gated by the b1 and b0 pins, so a band-select that drives the array through another node, or lets the bits float while disabled, loses the clamps.
     - serious
     - A rule for the band-select logic.
     - pending rule bandsel_array_pins (logic not built yet).
     - open, in the pending list
   * - SR4
     - The buffer swing at ss_cold has little margin over 60% and falls with any loss of tank amplitude.
     - minor
     - Budget of 65% at every corner.
     - buffer_swing at every corner.
     - 66.7% least (ss_cold, code 3) on the extracted core, after the gate coupling was raised for the drawn core's wiring
   * - SR5
     - The power budget is shared by cores (about 6.6 mW at tt), buffers (about 2.1 mW) and bias (about 0.15 mW, plan figures), so a faster reference or more core current eats the 8.3 mW budget.
     - minor
     - Power measured at both vctrl ends and codes 0 and 3.
     - power and power_range at tt.
     - 7.97 mW worst (code 0, vctrl = vdd - 0.2 V) on the extracted core; the split between blocks was not measured again
   * - SR6
     - A short en-low pulse discharges the kick's capacitor only partly, so a quick re-enable may get a weak kick while the bias line has already fallen.
     - serious
     - Show the re-start after short pulses.
     - en_pulse in make review (1, 5 and 20 ns low, code 3).
     - settles 2.7 to 12.1 ns after en returns at tt and ss_hot
   * - SR7
     - The passives vary apart from the process (res high with cap low and the reverse), which the locked corners do not cross.
     - minor
     - Run the crossings.
     - make crossings (Runs outside CI, section 4).
     - every crossing starts and settles in 6.7 to 14.1 ns and covers the band; bias nodes settle in up to 20.8 ns and the loop gain is 1.37 to 1.45 at the sf and fs crossings, both listed with the locked corners' misses
   * - SR8
     - The clamps and the kick's devices add leakage while disabled.
     - minor
     - Read the disabled current at ff_hot at code 0.
     - idle_current row.
     - 0.45 uA at ff_hot (limit 2 uA)
   * - SR9
     - An n+ junction begins to conduct at 85 C below 0.3 V forward, so a dip close to the -0.2 V row limit leaves little room.
     - minor
     - Keep the dips well inside the row.
     - bias_low and bias_high rows at every corner.
     - lowest -0.106 V (tt, code 3), highest p+ node 0.127 V below vdd
   * - SR10
     - A self-biased reference with 1 pF on its line and AC-coupled gates can squeg: the envelope collapses and regrows as the gate caps recharge.
     - serious
     - Show a long run with no collapse.
     - long_run in make review (1 us).
     - frequency and amplitude within their bounds from 7 to 20 ns after enable to 1 us at tt and ss_hot

4. Findings of the third step
-----------------------------

Building the model, the prescaler and the band-select search turned up the cases
below. Each was found by a run and is covered as the table says.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 16 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - TR1
     - With the MSB switch gate on vss, the clamps that the b1 pin turns on still tie the MSB capacitors to vss through about 16 um of channel. At ss_cold and ss_hot that loss stops codes 2 and 3 altogether, so tuning gives no value there and the fault is not a clean catch of coverage_low or coverage_gap.
     - minor
     - None: the clamps are needed for the enable transient (Start-up decision), and a design is never weakened so that a fault gets caught.
     - fault_msb_gate in signoff/qvco.toml.
     - listed miss; at ff_hot the fault fails coverage_low (2.447 GHz) and coverage_gap (46.5 MHz), and it moves the model's f_code2 from 2.336 to 2.506 GHz and f_code3 from 2.240 to 2.384 GHz at tt (Runs outside CI, section 6)
   * - TR2
     - vdd/2 sits in the lower third of each code's range (CR5), so an offset of half an array step alone keeps code 2 for 2.40 GHz at ff_hot, whose range starts at 2.411 GHz.
     - serious
     - Offset of 4 counts: half an array step (about 2.4%) plus the rise of the range centre above the frequency at vdd/2.
     - logic_bench targets at the four corners.
     - met; at ff_hot 2.40 GHz the search keeps code 3 (2.320 to 2.476 GHz)
   * - TR3
     - A code change while running collapses the oscillation, because the array's switch nodes step the tank common mode through the array capacitors, and it regrows from a few millivolts. At ss_cold the code step from 1 to 2 took 58.8 ns against the 50 ns budget.
     - minor
     - Second driver inverters of both bits widened to 4/0.5 and 2/0.5, so the switch is on 4.5 ns after its bit rather than 15 ns (failure note "Oscillation stopped by an array code change", three attempts recorded).
     - make code-step at the four corners.
     - met: 26.5 ns at ss_cold, 23.2 ns at ss_hot, 11.8 ns at tt and 5.8 ns at ff_hot (Runs outside CI, section 5)
   * - TR4
     - The prescaler's input gate and its dummies add about 2.5 fF to each output, which cut the least swing at ss_cold, code 3 from 66.7% to 60.9% of vdd at vdd/2 and to 58.8% at vdd - 0.2 V.
     - serious
     - Buffer output stage widened first; it is now AC-coupled from the first stage and self-biased (TR6), with M4 10/0.35 and M5 5.5/0.15.
     - buffer_swing row; settle_time runs print the swing at both vctrl ends.
     - met: least swing 63.6% at ss_cold, code 3, after the output stage of TR6
   * - TR5
     - A qcore block loaded with the buffers' small-signal input admittance settles at 0.38 V of tank amplitude against 0.52 V in the macro and starts 13 times slower, because the buffers' loss falls at large swing and their self-bias kicks the tanks at enable.
     - minor
     - The model bench loads each tank node with the buffer netlist, its wiring and its 20 fF.
     - model bench at every corner.
     - block and macro agree within 0.011% at code 2, vctrl = vdd/2
   * - TR6
     - With the output stage biased from the first stage's output, any offset between the two stages' trip points moves the outputs' mean level. At ss_hot the outputs do not reach the rails, so in 30 mismatch samples the Q lag at the outputs spread over 82.4 to 101.5 degrees (6 outside 85 to 95) while the tanks stayed within 0.3 degrees of quadrature.
     - serious
     - Output stage AC-coupled through C2 (12 x 12) and self-biased through R2 (about 20 kohm), M10 parks out low, hvt header M7 against the leak that the new bias opens (failure note "Buffer phase spread under mismatch at ss_hot", three attempts recorded).
     - make mismatch; the output stage's loop margin in buffer_loop (project row buffer_output_stability).
     - met: 87.9 to 91.9 degrees over the 30 samples at ss_hot, code 3 (make mismatch); quadrature at tt -2.45 to 2.15 degrees at three sigma; output stage margin 100.9 degrees at worst
   * - TR7
     - With the prescaler taps on the outputs, 30 mismatch samples at ss_hot, code 3 give a least output swing of 45.1% of vdd (61.1% before the taps), under the 60% that the swing row asks of the nominal circuit.
     - minor
     - None yet; the row reads the nominal circuit and is met (63.6% least at ss_cold).
     - make mismatch.
     - listed in the pending list (mismatch_ss_hot_swing)
   * - TR8
     - At the range crossing ff, 1.7 V, 0 C with res and cap high, code 0, vctrl 0.2 V, the macro draws 9.35 mW (8.97 mW before the prescaler and the new buffer output stage), above the 9 mW that the specification asks at tt.
     - minor
     - None yet; the power rows read tt, where the macro draws 7.94 mW at vdd/2 and 8.22 mW at the top of the control range.
     - make crossings.
     - listed in the pending list (crossing_power_ff_cold)

5. Review of the release and of the power-up and amplitude plan
---------------------------------------------------------------

The released macro was cloned fresh and run as a new user would run it, and the plan
for the steps beyond the specification was then read against it. The findings RR1 to
RR8 came from runs, BR1 to BR5 from reading the netlists, the logic and the recorded
figures by hand. The table below gives each with its cover and result. Results name
their run: the CI sign-off run on the extracted core (`bash .ci/run` in a clean clone)
unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 16 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - RR1
     - With en tied high and the supply ramped over 500 ns, the enable kick gets no edge and the reference leaves its zero-current state through the weak starter alone, 120 to 150 ns after vdd at the slow corners, and the tanks start about 250 ns after vdd settles. A search released with the supply counts its first window on a core that is not running.
     - serious
     - A state starter in pbias (Mdet senses the reference through its NMOS mirror against the 0.42/5 pull-up Mpu fed from en, and Mkh holds the enable kick on while the reference carries less than about half its current), and vbias's 1 pF returned to vss, so a fast ramp leaves vbias low. The search waits for the prescaler (BR4).
     - Project row supply_ramp_settle (20 ns and 500 ns ramps, every locked corner, code 3); make review (10 us ramp); logic_bench case supply_ramp.
     - supply_ramp_settle met on the extracted core with the amplitude loop: settle_ns 48.2 and 26.9 ns (tt), 31.2 and 31.5 ns (ss_cold), 24.1 and 20.6 ns (ss_hot), 49.1 and 14.8 ns (ff_hot) for the 20 ns and 500 ns ramps; the 10 us ramp of make review settles before vdd reaches 95% (Runs outside CI, section 1); logic_bench supply_ramp holds the target
   * - RR2
     - The constant-gm bias lets the current and the tank amplitude follow process and temperature: 0.207 V at ss_cold, code 3, against 0.855 V at ff_hot, code 0, and 3.9 to 12.1 mW of supply power.
     - serious
     - Chosen by measurement: an amplitude loop (Amplitude decision). No fixed or process-shaped current serves, because the current that a corner needs depends on the code too.
     - Project rows tank_amplitude and power_corners at every locked corner, codes 0 and 3, both vctrl ends; make mismatch; make loop-gain.
     - tank_amplitude met (0.376 to 0.434 V) and power_corners met (8.57 mW at most, ff_hot, code 3) at every locked corner; tt power 6.60 mW at most; make mismatch: least swing 82.5% of vdd (the listed 45.1% is mended), but the tank amplitude under mismatch reaches down to 0.342 V, and at the sf crossings and ff_hot_low to 0.313 to 0.348 V (both listed); make loop-gain 1.47 at ss_hot (listed); crossing_power_ff_cold mended (7.40 mW); bias_settle now reads the loop's descent, 49.2 ns (listed)
   * - RR3
     - `make sim` fails on a fresh clone, because nothing builds the extracted core that signoff/qvco.toml lists.
     - serious
     - make sim depends on the extraction (layout, Magic extraction, finger merging) and the model; .ci/run runs make sim before make test.
     - .ci/run in a clean clone.
     - .ci/run in a clean clone with an empty HOME ran make sim (netlists, layout, extraction, model, seven startup runs at tt) and make test, and passed
   * - RR4
     - .ci/run installed numpy and pytest with pip into the system's python3, which a distribution's externally managed python3 refuses.
     - minor
     - .ci/run makes a virtual environment of its own (.venv), installing python3-venv with apt where venv is missing, and runs every Python step from it.
     - .ci/run in a clean clone with an empty HOME and a PATH whose python3 is the distribution's /usr/bin/python3.
     - the same clean-clone run made .venv and ran every Python step from it, with PATH's python3 the distribution's /usr/bin/python3
   * - RR5
     - The startup runs at vctrl = vdd/2 of settle_time repeated the default runs of the function rows at codes 0 and 3, eight runs twice.
     - minor
     - settle_time reads the ends of the control range, and settle_time_mid reads the default runs of the function rows (codes 0, 2 and 3).
     - Bench table of the README.
     - 28 startup runs in the sign-off run, no duplicate; bench times in the README
   * - RR6
     - fault_msb_gate is caught at ff_hot only; at the slow corners codes 2 and 3 stop under it and tuning gives no value.
     - minor
     - A second entry of the same patch, fault_msb_gate_array, aimed at a short array bench (capbank) whose project row capbank_binary asks the MSB step to be 1.8 to 2.2 times the LSB step. The tuning entry stays as it was.
     - The faults check of the sign-off run.
     - fault_msb_gate_array fails capbank_binary at every locked corner (MSB step 0.78 to 1.30 times the LSB's, against 1.8 to 2.2). The tuning entry fails coverage_low at ff_hot (2.435 GHz), but at ss_hot codes 2 and 3 do not oscillate under it in the 100 ns tuning runs, so that corner gives no value and the entry stays in the pending list
   * - RR7
     - The datasheet gives no supply pushing or temperature drift, which are the reason for an LC oscillator over the ring.
     - minor
     - None in this step; the pushing and drift rows and a varactor bias that does not follow vdd are the next step (BR1).
     - Not yet built.
     - open
   * - RR8
     - The phase noise is a Leeson estimate only.
     - minor
     - None in this step; a phase-noise bench from the impulse sensitivity is the next step.
     - Not yet built.
     - open
   * - BR1
     - The planned pushing bench would read half of the varactor's supply sensitivity, because vctrl followed vdd in every bench; a loop that holds vctrl sees -151 MHz/V at tt, code 2, and -206 MHz/V at code 0.
     - serious
     - None in this step (next step: vctrl held from a vss-referred source, and a varactor bias that does not follow vdd).
     - Not yet built.
     - open
   * - BR2
     - The steps beyond the specification add 46 to 100 CPU minutes against a 150 CPU-minute budget.
     - serious
     - Duplicate runs removed (RR5), tank_amplitude and power_corners read the settle_time runs, supply_ramp_settle records only the last 202 ns and uses a 10 ps step, bandsel_bench runs two cases at a time.
     - Bench table of the README from the CI run.
     - met after one miss: with the amplitude loop a clean-clone CI run took 231 CPU minutes; with the macro benches at 10 ps steps and the KLU solver it took 148 CPU minutes against 150 (README, section 5)
   * - BR3
     - A start-up path timed from the supply's slope cannot serve every rise time: an RC that fires at the end of a 500 ns ramp holds the bias off for about 200 ns after a 20 ns ramp.
     - serious
     - The starter of RR1 responds to the reference's current, not to a slope.
     - supply_ramp_settle at 20 ns and 500 ns in CI; a 10 us ramp in make review.
     - met at 20 ns and 500 ns (RR1); the 10 us ramp of make review settles 1.4 to 1.5 ns before vdd reaches 95% at tt, ss_cold and ss_hot (Runs outside CI, section 1)
   * - BR4
     - A search that only gives the cores an enable edge still counts its first window too early on a 500 ns ramp: at most 79 of the 96 counts, so the MSB is cleared whatever the frequency.
     - serious
     - bandsel holds the MSB trial code with the cores forced on and starts its settling wait only when the synchronised prescaler count moves (the third pdiv edge after reset); a start timeout of 4096 refclk cycles applies the pin code if no prescaler cycle comes. The model's envelope starts t_supply after vdd passes 95%, with t_supply measured by the model bench at the corner.
     - logic_bench case supply_ramp (rst_n released at the start of a 500 ns ramp); bandsel_reset; an Icarus test of a late and a silent prescaler (tests).
     - logic_bench supply_ramp and the late and silent prescaler tests pass
   * - BR5
     - Once the joining level is drawn, the model's block runs would take qcore's schematic, about 4% above the drawn core.
     - serious
     - None in this step; the joining level is not drawn yet.
     - Not yet built.
     - open

6. Review of the amplitude loop
-------------------------------

Before the amplitude loop was built into qcore, its schematic (option 9 of the
Amplitude decision) was read against the specification and the plan's section on the
steps beyond it, and run to break it: start-up at the slow corners and at range
crossings, on a rising supply, re-enable after short gaps, a code change and the band
search while the amplitude settles, mismatch, and the loop's own measurement. The
findings AR1 to AR7 are below. The failing cases are the schematic's unless a row
says otherwise; results now are the extracted core with the drawn loop, from the
sign-off run of the macro unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 16 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - AR1
     - With the supply rising and en tied high, the integrator's zero resistor Rz, returned to vss, held vc near 0 V, so Mx stayed off and the cores started at the constant-gm floor current, the slowest start of all.
     - blocker
     - Rz returned to vdd, so vc rises with the supply and the first start is at full current.
     - Project row supply_ramp_settle (20 ns and 500 ns ramps, every locked corner); make review (10 us ramp).
     - supply_ramp_settle met: 48.2 and 26.9 ns (tt), 31.2 and 31.5 ns (ss_cold), 24.1 and 20.6 ns (ss_hot), 49.1 and 14.8 ns (ff_hot) for the 20 ns and 500 ns ramps; the 10 us ramp settles before vdd reaches 95% at tt, ss_cold and ss_hot
   * - AR2
     - At ff_cold_caphigh (ff, 1.7 V, 0 C, resistors and capacitors high), code 0, vctrl high, the loop cycled at about 39 MHz, the tank amplitude moving between 0.383 and 0.518 V over 1 us (long_run deck).
     - blocker
     - Detector gates in strong inversion (0.42/1 and 1.68/1 for 2/0.5 and 8/0.5), which lowers the loop's gain at the same tail current; failure note "Amplitude loop cycling at a fast, high-capacitance crossing".
     - long_run at ff_cold_caphigh and tt, code 0, vctrl high (`signoff sim`, outside CI); project row amp_loop_stability.
     - peak of tank I within 0.1% from 300 ns to 1 us at both, final 0.393 V and 7.46 mW at ff_cold_caphigh; phase margin 71.5 to 73.8 degrees at the four corners
   * - AR3
     - Each detector gate was driven through 50 fF against about 10 fF of gate, so 10 fF of wiring on a gate raised the regulated amplitude by about 19%; the drawn core would set the target by its wiring.
     - serious
     - 200 fF coupling (10 x 10 MIM) and smaller gates, about 4% for 10 fF; Rt2 trimmed on the extracted core; failure note "Amplitude target moved by the detector gates' wiring".
     - Project row tank_amplitude at every locked corner, codes 0 and 3, both vctrl ends.
     - tank_amplitude met: 0.376 V (ss_cold, code 0, vctrl high) to 0.434 V (ff_hot) over the four locked corners
   * - AR4
     - A re-enable after 20 ns off at ss_hot settled 58.0 ns after the edge, because the enable kick drives the amplitude above the target and the loop then cuts the current.
     - minor
     - None beyond the detector's blanking; the state of vc is kept over the gap, but the kick's burst is not. Failure note "Amplitude loop thrown off by the enable kick at a re-enable".
     - make review (en_pulse, 1, 5 and 20 ns off, code 3, tt and ss_hot).
     - open: after 20 ns off the re-enable settles in 82.6 ns at tt and 69.1 ns at ss_hot, after 5 ns off in 66.8 and 60.0 ns, after 1 ns off in 2.5 and 4.4 ns (make review, en_pulse, extracted core), inside the 100 ns of the specification but slower than a first start; listed in the pending list (reenable_settle)
   * - AR5
     - The array code stepped from 1 to 2 while running at ss_cold took 42.0 ns to settle, since the loop then moves the current to the new code's need.
     - minor
     - None; the specification asks no code-change time, and the search waits 16 refclk cycles after each trial code.
     - make code-step at the four corners.
     - array settles 13.5 ns (tt), 16.4 ns (ss_cold), 14.4 ns (ss_hot) and 10.6 ns (ff_hot) after the step (make code-step, extracted core)
   * - AR6
     - The rows read the amplitude and power at 200 ns while the loop was still coming down from full current, about 1.2% above its final amplitude.
     - minor
     - Integrator halved to 0.4 pF, so the descent ends by about 100 ns; failure note "Amplitude loop too slow to come down from its full-current start".
     - startup runs of the sign-off run; long_run.
     - tank amplitude within 1% of its final value by 130 to 160 ns after enable; at tt, code 0, vctrl high it reads 0.401 V at 200 ns (sign-off run, 10 ps steps) and 0.405 V at 1 us (long_run, 5 ps steps)
   * - AR7
     - measure.amp_loop returned a phase margin for a loop that was cycling, since it read the overshoot of whatever it was given.
     - minor
     - The measurement fails when the amplitude moves by more than 25% of the step before it, or overshoots by 100% or more; known-answer tests for both.
     - tests/test_measure_amp_loop.py in pytest.
     - in the sign-off run of the loop before the integrator was halved, the still-falling amplitude at ss_hot gave an error, not a figure

The same review found no fault in these cases, all on the schematic: the first start
at ss_cold and ss_hot at codes 0 and 3; the crossings fs_cold and sf_hot; en low for
1 ns; five mismatch samples at ss_hot, code 3 (tank amplitude 0.402 to 0.442 V, swing
83.7 to 85.7% of vdd); the disabled current at ff_hot (0.581 uA); and the detector's
loading of the tanks, which was too small to move the frequency or the start-up. The
band search counts its first window only after its 16-cycle settling wait (160 ns of
refclk), later than the end of the loop's descent (about 100 ns), so the frequency
that the loop moves during the descent is not counted; this was read, not simulated
with the transistor macro and the logic together.

7. Review of the amplitude-loop release and of the re-enable plan
-----------------------------------------------------------------

The release with the amplitude loop was cloned fresh and run with its re-enables,
long runs and supply ramps (LR1 to LR5), and the plan for the re-enable was then read
against the netlists (RE1 to RE5). This step added the rows that cover them and tried
thirteen circuits on scratch copies of the extracted core (the Amplitude decision,
section 6); none is built into qcore, so the results below are still those of the
released circuit, from `signoff run signoff/qvco.toml --only spec` on the extracted
core. No circuit was chosen, so the review by a reader who did not design it, which a
chosen circuit must pass before it goes into qcore, has not been made.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 16 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - LR1
     - A re-enable after 100 to 300 ns with en low settles later than 100 ns (80 to 84% of final amplitude 100 ns after the edge at ss_cold and tt).
     - serious
     - None in qcore yet. Options 19, 21 and 23 (bias line, divider and loop state held over the gap, kick from the starter alone) settle every re-enable that was run within 98 ns, but their held nodes have no defined state at the first enable after power-up; failure notes "Held loop states undefined at power-up", "Held bias line moved by the tanks at a re-enable", "Re-enable without the enable kick starts late".
     - Project row reenable_settle (burst pattern, every locked corner, codes 0 and 3); make review (gap sweep).
     - open: reenable_settle 109.0 ns (ff_hot, code 0) to 165.2 ns (ss_cold, code 3), listed
   * - LR2
     - On a supply ramp with en tied high the amplitude overshoots 2.4 times and is within 10% of final only 83 to 157 ns after vdd reaches 95%, which the one-sided row did not see.
     - serious
     - supply_ramp_settle reads the amplitude both ways (measure.startup); the start itself is not mended.
     - Project row supply_ramp_settle (20 ns and 500 ns ramps, code 3, every locked corner).
     - open: 67.5 to 128.8 ns (ss_cold, 500 ns ramp, worst), 5 of 8 runs over 100 ns, listed
   * - LR3
     - The enable rows read the amplitude one way only, and 100 ns after a first enable the amplitude is up to 13% above its value at 600 ns.
     - minor
     - settle_time and settle_time_mid read the amplitude both ways.
     - Project rows settle_time and settle_time_mid; make review long_run.
     - open: settle_time 73.6 to 109.2 ns, settle_time_mid 77.4 to 111.2 ns against 70 ns, listed; the long run at ss_cold and ss_hot, code 0, reads the final window's amplitude 1.6 and 2.8% below its value at 600 ns, listed (final_window_long_run)
   * - LR4
     - CI took 45 minutes of wall time and 148 CPU minutes against the 30-minute aim and the 150 CPU-minute budget, before the new rows.
     - minor
     - The planted faults run side by side (signoff's -j), signoff/qcore.toml runs beside the macro's configuration, and the tuning bench limits ngspice's transient operating-point fallback to 2 ns, which took about 15 minutes at one point of the MSB gate fault; scripts/bench_times.py times each run from its log, not from its deck, which counted the wait for a core.
     - The README's bench table from a clean-clone CI run.
     - see the README, section 5
   * - LR5
     - The tank amplitude falls to 0.342 V under mismatch at ss_hot and to 0.313 V at the sf_cold crossing, under 0.35 V.
     - minor
     - None in this step; make mismatch and make crossings were not run again, since the circuit did not change.
     - make mismatch, make crossings.
     - open, listed (mismatch_ss_hot_amplitude, crossing_tank_amplitude)
   * - RE1
     - The first enable, a supply ramp and any gap longer than the hold start at full current, and the slew-limited descent ends 80 to 100 ns after enable.
     - blocker
     - None in qcore. A doubled detector tail with a 3 ns blanking (option 22) settles the full-current start within 48 to 66 ns at tt, ss_cold and ff_hot, but takes 138 to 154 ns at ss_hot and lets the kick stop the oscillation at a re-enable; failure note "Faster descent alone lets the kick stop the oscillation".
     - settle_time, settle_time_mid and supply_ramp_settle read both ways; amp_loop_stability.
     - open: the rows of LR2 and LR3; amp_loop_stability 71.5 to 73.8 degrees
   * - RE2
     - Removing Mh does not hold vc, since the divider and the detector's gates float up with en low.
     - serious
     - A hold bench (benches/amp_hold.sp, the macro on the extracted core run for 300 ns and then held with en low) reads vc's drift over 10 us with en low; the candidates isolate the divider at both ends (options 17 to 19, 21 and 23).
     - Project row amp_hold_drift (18 mV at most, every locked corner).
     - open: 292 mV (ss_hot) to 832 mV (ff_hot) with Mh in place, listed
   * - RE3
     - Freezing the integrator until the amplitude first reaches the target repeats LR1, since the overshoot comes after that crossing.
     - serious
     - None in qcore. The candidates keep the detector blanked after the edge (Rbk L = 45 or 90); the tanks' fall at the edge excites them to 1.5 to 2.3 times the target whatever the bias, so a blanking shorter than its decay still throws the loop.
     - reenable_settle; make review en_pulse.
     - open, as LR1
   * - RE4
     - Two gaps at code 3 neither cover the budget nor fit the CPU table.
     - serious
     - reenable_settle runs the fixed pattern (en high 400 ns, low 300, high 200, low 100, high 40, low 100, high 200) at codes 0 and 3, one run a corner and code; gaps of 1 ns to 10 us go to make review.
     - reenable_settle in CI; the README's bench times.
     - the row runs in CI, 8 runs of 1.34 us
   * - RE5
     - A digital amplitude code found once at power-up does not follow temperature.
     - serious
     - No digital code was built.
     - none needed while no code is built
     - not taken
