# rumba-quad

rumba-quad is a quadrature LC oscillator macro for 2.4 to 2.6 GHz on SKY130 (sky130A). It clocks a die-to-die link that is gated off between bursts, and gives a settled I/Q clock within 100 ns of a first enable; a re-enable after 100 to 300 ns off does not yet settle that fast (section 1). Two complementary current-reuse LC cores each drive the primary of one transformer. Each transformer's two secondaries sit in the other core's source leads, which locks the pair in quadrature without a tail source, and transformer B couples with the opposite sense to A so that Q lags I. Nfet_01v8 varactors and a 2-bit switched MIM array tune each tank, and four AC-coupled, self-biased inverter buffers drive the four phases. An amplitude loop adds to the cores' bias the current that their tank amplitude asks for, so the amplitude and the supply power hold over process and temperature, and a state starter in the bias reference brings the cores up on a rising supply with en tied high. One nfet_01v8 footer per core and one per buffer power the macro down when en is low. A transistor divide-by-16 prescaler on vddd and a band-select search in SystemVerilog pick the array code at power-up against a reference clock, and a Verilog-A phase-domain model stands for the macro in system simulation. The datasheet (doc/) gives the figures at every corner, the curves, the timing and the changes from the published design.

```
      vctrl      en  b1 b0  manual rst_n refclk      done
        |         |   |  |     |     |     |           ^
        |     +---+---+--+-----+-----+-----+--------+  |
        |     |   bandsel (sky130_fd_sc_hd, vddd)   |--+
        |     +--+-------+--------+--------+--------+
        |        | en    | b1 b0  | prun   ^ pdiv
    +---+--------+-------+--------+---+    |
    |  qcore: crcore I and Q, varactors, |   |
    |  capbanks, pbias, amploop, footers,|   |
    |  101 pF vdd decoupling             |   |
    +--+--+--+--+------------+--+--+--+--+   |
       ip in qp qn    coils A and B          |
       |  |  |  |                            |
       4 x buffer --> out_ip --> prescaler --+
                      out_qp, out_in, out_qn (dummy loads)
```

## 1 Results

The table gives each transistor row of signoff/qvco.toml on the schematic and on the drawn core; the model row compares the model with each: in the extracted column the committed card of each corner (model/cards/, from `make cards` on the extracted core), in the schematic column a card from block runs on the schematic netlists. The extracted column is from `signoff run signoff/qvco.toml` in the CI run (`bash .ci/run` in a clean clone), which simulates qcore from the capacitance extraction of its Magic layout (fingers merged back into their devices) with the coils, buffers and prescaler as netlists and estimated wire loads outside qcore. The schematic column is from `make schematic`, the same benches on every cell's schematic netlist, run before the macro benches moved to 10 ps steps and the tuning bench to 100 ns runs (so its frequencies are read 0.1 to 0.2% higher, and its tuning points during the amplitude loop's descent, up to 1% high); it was not run again. Both columns are of the same circuit, the core with the amplitude loop. Worst is over the four locked corners tt (1.6 V, 25 C), ss_cold (1.5 V, 0 C), ss_hot (1.5 V, 85 C, res and cap high) and ff_hot (1.7 V, 85 C), the codes and vctrl ends that each row names; tt lists the codes in the row's order (0, 2, 3, and with vctrl ends 0/low, 0/high, 3/low, 3/high). Limits are the specification's, or the project's own where the row is marked so.

| Row | Limit | Schematic, tt | Schematic, worst | Extracted, tt | Extracted, worst | Bench |
|---|---|---|---|---|---|---|
| Q lag at the outputs, codes 0, 2, 3 | 85 to 95 deg | 89.95, 89.91, 89.9 | 89.74 (ss_cold) | 89.8, 89.8, 89.8 | 89.59 (ss_cold) | startup |
| Lowest frequency | 2.4 GHz or less | 2.32 | 2.431 (ff_hot) | 2.198 | 2.294 (ff_hot) | tuning |
| Highest frequency | 2.6 GHz or more | 3.053 | 2.938 (ss_hot) | 2.741 | 2.657 (ss_hot) | tuning |
| Part of 2.4 to 2.6 GHz no code reaches | 0 MHz | 0 | 30.91 (ff_hot) | 0 | 0 (tt) | tuning |
| Frequency error from 100 ns | 1 % or less | 0.01931, 0.01519, 0.01423 | 0.02875 (ss_cold) | 0.009143, 0.008669, 0.007655 | 0.07776 (ss_cold) | startup |
| Tank amplitude from 100 ns | 90 % of final or more | 98.14, 98.34, 98.33 | 97.49 (ss_hot) | 99.12, 99.15, 99.19 | 99.12 (tt) | startup |
| Quadrature error, 30 samples, mean -/+ 3 sigma | within +/- 5 deg at tt | -3.652, 2.745 | -5.662 to 4.119 (ss_cold) | -2.325, 2.045 | tt only | quadrature |
| Supply power at tt, vctrl = vdd/2 | 9 mW or less | 5.614, 5.879, 6.042 | 6.042 (tt) | 6.018, 6.357, 6.556 | 6.556 (tt) | startup |
| Supply power at tt, vctrl 0.2 V and vdd - 0.2 V (project row) | 9 mW or less | 5.613, 5.736, 6.063, 5.987 | 6.063 (tt) | 6.034, 6.048, 6.597, 6.463 | 6.597 (tt) | startup |
| Disabled supply current at ff_hot, vdd and vddd | 2 uA or less | - | 0.5812 (ff_hot) | - | 0.5813 (ff_hot) | disabled |
| Output swing from 100 ns | 60 % of vdd or more | 86.38, 89.93, 91.11 | 63.11 (ss_cold) | 89.72, 91.88, 92.69 | 74.52 (ss_cold) | startup |
| Buffer self-bias loop phase margin | 45 deg or more | 79.09 | 75.68 (ss_cold) | 79.09 | 75.68 (ss_cold) | buffer_loop |
| Buffer output stage loop phase margin (project row) | 45 deg or more | 102.4 | 100.9 (ff_hot) | 102.4 | 100.9 (ff_hot) | buffer_loop |
| Model frequency against the macro, code 2, vctrl = vdd/2 | 2 % or less | 0.2036 | 0.4765 (ss_cold) | 0.1303 | 0.2553 (ss_cold) | model |
| I/Q amplitude imbalance (stretch) | 5 % or less | 1.061, 1.032, 1.025 | 1.061 (tt) | 1.27, 1.211, 1.195 | 1.27 (tt) | startup |
| Phase noise at 1 MHz, code 2, Leeson estimate (stretch) | -105 dBc/Hz or less | -104.8 | -104.1 (ff_hot) | -107.1 | -105.8 (ff_hot) | noise |
| Q lag after a Q-leading start (project row) | 85 to 95 deg | 89.95, 90.09, 89.9, 89.95 | 89.75 (ss_cold) | 89.81, 89.91, 89.8, 89.85 | 89.57 (ss_cold) | sequence |
| Q lag after a Q-leading re-enable (project row) | 85 to 95 deg | 89.93, 90.03, 89.91, 89.95 | 89.78 (ss_cold) | 89.8, 89.88, 89.81, 89.85 | 89.63 (ss_cold) | sequence |
| Settling time after enable, read both ways, codes 0 and 3, vctrl 0.2 V and vdd - 0.2 V (project row) | 70 ns or less | not run both ways | not run both ways | 80.24, 78.97, 84.82, 84.1 | 109.2 (ss_cold), listed | startup |
| Settling time after enable, read both ways, codes 0, 2 and 3, vctrl = vdd/2 (project row) | 70 ns or less | not run both ways | not run both ways | 82.01, 84.42, 85.35 | 111.2 (ss_cold), listed | startup |
| Tank amplitude, final, codes 0 and 3, both vctrl ends (project row) | 0.35 V or more | 0.3815, 0.3815, 0.3831, 0.3832 | 0.36 (ss_cold) | 0.401, 0.4013, 0.4018, 0.4022 | 0.376 (ss_cold) | startup |
| Supply power at every corner, codes 0 and 3, both vctrl ends (project row) | 9 mW or less | 5.613, 5.736, 6.063, 5.987 | 7.989 (ff_hot) | 6.034, 6.048, 6.597, 6.463 | 8.574 (ff_hot) | startup |
| Settling after vdd reaches 95%, read both ways, en tied high, code 3, 20 ns and 500 ns ramps (project row) | 100 ns or less | not run | not run | 110.8, 81.32 | 128.8 (ss_cold), listed | supply_settle |
| Amplitude loop phase margin, code 0, vctrl = vdd - 0.2 V (project row) | 45 deg or more | not run | not run | 71.52 | 71.52 (tt) | amp_loop |
| Bias-node settling after enable (project row) | 15 ns or less | not run | not run | 48.83, 46.37 | 49.2 (ff_hot) | reenable (first 200 ns) |
| Settling after every rising en edge of the burst pattern, codes 0 and 3, vctrl = vdd/2 (project row) | 100 ns or less | not run | not run | 143.97, 139.70 | 165.2 (ss_cold), listed | reenable |
| Drift of the amplitude loop's vc over 10 us with en low, code 3, vctrl = vdd/2 (project row) | 18 mV or less | not run | not run | 608.0 | 832.1 (ff_hot), listed | amp_hold |
| Lowest bias node with an n+ junction (project row) | -0.2 V or more | not run | not run | 0.7646, -0.09853 | -0.09853 (tt) | reenable (first 200 ns) |
| Highest bias node with a p+ junction, above vdd (project row) | 0.2 V or less | not run | not run | -0.1998, -0.1998 | -0.124 (ff_hot) | reenable (first 200 ns) |
| Coupling lag through coil A, code 2 (project row) | 20 to 45 deg | 27.93 | 23.83 to 38.19 | 29.07 | 25.1 to 39.47 | coupling |
| Coupling lag through coil B, inverted, code 2 (project row) | 20 to 45 deg | 27.87 | 23.81 to 38.03 | 29.07 | 25.13 to 39.35 | coupling |
| MSB step over LSB step, array alone (project row) | 1.8 to 2.2 | not run | not run | 2.024 | 2.034 (ff_hot) | capbank |
| Fewest input cycles per prescaler output cycle, code 0, vctrl = vdd - 0.2 V (project row) | 16 or more | 16 | 16 (tt) | 16 | 16 (tt) | prescaler |
| Most input cycles per prescaler output cycle (project row) | 16 or less | 16 | 16 (tt) | 16 | 16 (tt) | prescaler |

Every row of the specification is met on the extracted core at every locked corner after a first enable: the frequency is within 0.08% of final and the amplitude at 99.1% of final or more 100 ns after it. After a re-enable of 100 to 300 ns off the amplitude misses the specification's 90% at 100 ns at every locked corner for some code and gap (77.7 to 89.8% of final, Runs outside CI, section 7, in doc/). The loop holds the tank amplitude at 0.376 to 0.434 V and the power at 8.57 mW at most (ff_hot, code 3) and 6.60 mW at tt, with a phase margin of 71.5 degrees at least. The project's rows for a link that is gated between bursts are not met, and stay in the pending list with their figures. Read both ways (amplitude within 10% of final, as well as frequency within 1%), a first enable settles in 73.6 to 111.2 ns against the project's 70 ns and a start on a rising supply in 67.5 to 128.8 ns against 100 ns, because the loop starts at full current, the amplitude overshoots 1.6 to 2.8 times and the loop's descent is slow; read one way they were 57.1 and 49.1 ns. A re-enable of the burst pattern settles 109.0 to 165.2 ns after its edge, since the enable kick and the tanks' fall at the edge throw the loop, and the hold bench shows vc drifting by 292 to 832 mV over 10 us with en low. Thirteen candidate circuits for the re-enable were run on scratch copies of the extracted core (Amplitude decision, section 6, in doc/); none is built into qcore yet. The bias nodes follow the loop's descent and settle in 49.2 ns against the project's 15 ns budget, also listed. The schematic column lacks the drawn core's wiring (about 60 fF from each tank node to vss, 47 fF across each tank and 31 fF on each PMOS gate), for which the tank trim and the PMOS gate coupling were resized. On the schematic the band therefore sits about 4% higher, which leaves 31 MHz uncovered at the bottom at ff_hot; it is met on the extracted core. `make schematic` also ran the quadrature bench's 30 samples at every corner: mean -/+ 3 sigma is -3.65 to 2.75 degrees at tt, -5.66 to 4.12 at ss_cold, -4.81 to 3.64 at ss_hot and -2.66 to 2.02 at ff_hot, so on the schematic ss_cold misses the 5 degrees that the specification asks at tt (the extracted sign-off run reads -2.32 to 2.05 at tt and does not run the other corners); the phase noise estimate reads -104.1 dBc/Hz at ff_hot on the schematic against the -105 of the stretch row, met on the extracted core. The reenable bench, which also gives the bias rows, and the amp_loop and amp_hold benches read the extracted core's flat node names, so they have no schematic figures; supply_settle is not in `make schematic`'s list and has none either, and the capbank row's array bench is the same netlist in both. The band-select logic's rows, which no corner bears on, are met in the same sign-off run: the testbench around the model has no failure over 24 cases, the reset test leaves no unknown output, and the routed block has 0.447 ns of setup slack, 0.210 ns of hold slack and no violation at the slow and fast Liberty corners with a 5% derate. The full table of the extracted run is in Sign-off results (doc/), and the datasheet (doc/) gives every row at every corner with the curves that `make plots` drew from that run.

![Tuning at four corners, extracted core](doc/plots/tuning.png)

Runs outside CI (a 10 us supply ramp, the en-low gap swept from 1 ns to 10 us, 1 us runs; 30 mismatch samples at ss_hot; the start-up loop gain; the macro's start-up at seven range crossings; a code change while running) are recorded in Runs outside CI (doc/). On the 10 us ramp the macro settles before vdd reaches 95%, and the mismatch samples' least output swing is 82.5% of vdd. Listed misses: the re-enables of the gap sweep (after 100 and 300 ns off they settle in up to 138.8 ns, with the amplitude at 77.7 to 89.8% of final 100 ns after the edge in 11 of the 16 runs, under the specification's 90%), the tank amplitude of 0.342 V under mismatch at ss_hot and 0.313 V at the sf_cold crossing, and the start-up loop gain of 1.47 at ss_hot against the 1.5 budget.

The table below gives the re-enable after a single gap with en low (make review, en_pulse, extracted core, code 0 or 3, vctrl = vdd/2): the settling time read both ways in ns, and the least amplitude from 100 ns after the edge as a share of final in %, the specification's reading. After about 2 us vc is back at vdd, so the 3 us and 10 us gaps start as a first enable does. The 10 us gap ran with large steps in the gap (benches/en_pulse.sp), the shorter gaps with fixed 10 ps steps.

| Corner | Code | 1 ns | 5 ns | 20 ns | 100 ns | 300 ns | 1 us | 3 us | 10 us |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 2.3 / 99.8 | 76.1 / 96.0 | 91.6 / 92.1 | 127.3 / 79.4 | 128.7 / 80.1 | 64.5 / 94.0 | 78.8 / 98.3 | 81.5 / 98.5 |
| tt | 3 | 2.3 / 99.9 | 64.2 / 97.2 | 79.7 / 94.1 | 121.5 / 83.3 | 123.2 / 83.6 | 65.3 / 96.0 | 83.6 / 98.9 | 86.7 / 99.4 |
| ss_cold | 0 | 2.5 / 99.8 | 58.1 / 97.2 | 70.6 / 94.3 | 126.0 / 83.3 | 138.8 / 77.7 | 59.6 / 92.6 | 94.7 / 98.7 | 101.6 / 99.0 |
| ss_cold | 3 | 3.0 / 99.9 | 24.6 / 97.6 | 53.0 / 95.8 | 113.0 / 87.9 | 128.3 / 84.3 | 61.1 / 96.6 | 95.8 / 99.9 | 100.0 / 99.5 |
| ss_hot | 0 | 2.5 / 99.9 | 71.8 / 94.9 | 81.7 / 93.1 | 107.8 / 88.8 | 93.5 / 90.5 | 94.5 / 99.9 | 126.4 / 99.5 | 128.2 / 99.0 |
| ss_hot | 3 | 2.9 / 99.9 | 31.9 / 96.8 | 36.2 / 95.7 | 39.8 / 93.0 | 42.9 / 93.8 | 64.5 / 99.9 | 94.2 / 99.7 | 88.8 / 99.3 |
| ff_hot | 0 | 2.2 / 99.8 | 87.3 / 93.1 | 98.9 / 90.3 | 101.8 / 89.8 | 58.8 / 95.4 | 92.8 / 99.9 | 103.0 / 99.8 | 102.3 / 99.6 |
| ff_hot | 3 | 1.9 / 99.8 | 71.6 / 96.6 | 84.4 / 93.7 | 103.8 / 89.2 | 51.6 / 94.7 | 92.0 / 99.9 | 101.9 / 99.8 | 101.1 / 99.5 |

### The drawn core

qcore (both cores, varactors and arrays, pbias, the amplitude loop, the enable footers and 101 pF of vdd decoupling) is drawn by a Magic Tcl script (layout/qcore.tcl and one script per block), which `make layout` runs into build/layout/. The I and Q halves are mirror images, each tank's p and n sides are symmetric, the pins to the transformers leave on the top edge, wide devices are split into fingers with dummies at both ends, and guard rings surround the cores. `signoff run signoff/qcore.toml` gives SIGNOFF PASS: zero DRC errors in KLayout and Magic, an LVS match, the capacitance extraction, one row on qcore alone (its supply current with en low), and the layout fault (one varactor gate strap left off) caught by LVS. The cell is 358 by 601.7 um (2.154e5 um2); the amplitude loop stands in a row of its own above pbias.

![qcore layout](doc/plots/qcore_layout.png)

Changes from the published transformer-feedback, current-reuse design are listed below with their reasons, as in the datasheet (section 8).

| Change | Reason | Record in doc/ |
|---|---|---|
| PMOS gates AC-coupled and biased from a constant-gm replica (pbias), NMOS still diode-connected through the primary | the DC-coupled pair did not start at ss_cold and drew 2.1 mA per core at tt | Core bias decision |
| 10 ohm and 3 pF at each core source | gives the coupling a 19 to 44 degree lag, so the Q-lagging order is favoured | failure note "Coupling phase missing from the first source network" |
| 1.5 to 1.7 V supply with nfet_01v8_lvt and pfet_01v8 cores | both thresholds and overdrive must fit below the supply when slow and cold | the specification |
| lvt inverters in the buffers, and an output stage that is AC-coupled and self-biased like the first | standard-Vt inverters gave about 20% swing at ss_cold, and with the output stage biased from the first stage, mismatch put up to 11.5 degrees of phase error on the outputs at ss_hot | failure notes "Buffer swing with standard-Vt inverters" and "Buffer phase spread under mismatch at ss_hot" |
| enable kick and a faster reference in pbias, clamps gated by the bit pins | the bias nodes took 40 to 80 ns to settle after enable, so code 3 did not start within 180 ns at ss_hot | Start-up decision |
| tank trim 10.1 x 10.1 and PMOS gate coupling 11 x 11 | the drawn core's wiring lowered the band by 3.8% and the swing at ss_cold by 10 points | failure note "Band and swing lost to the drawn core's wiring" |
| an amplitude loop (amploop) adds to the replica current what the tank amplitude asks for, over a constant-gm floor | the constant-gm bias alone let the tank amplitude run from 0.207 V (ss_cold) to 0.855 V (ff_hot) and the power from 3.9 to 12.1 mW | Amplitude decision |
| a state starter in pbias and vbias's capacitor returned to vss | with en tied high on a rising supply the enable kick got no edge, and the tanks settled 145 to 290 ns after vdd at ss_cold | failure note "Bias start on a supply ramp with en tied high" |
| prescaler and band-select search on vddd | the array code is chosen at power-up against refclk, so the four bands need no trim | the datasheet, section 6 |

## 2 Pins

The macro's pins are listed below. Digital inputs and outputs are CMOS levels of their supply, and vddd must be at the level of vdd.

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.5 to 1.7 V | cores, buffers, array drivers |
| vddd | supply | vdd | prescaler and band-select logic |
| en | in | 0 / vdd | enables cores and buffers; low parks the outputs low. A running search holds them on whatever en does |
| vctrl | in | 0.2 V to vdd - 0.2 V | varactor control; must be held at vdd/2 while a search runs (from the release of rst_n with manual low until done rises) |
| b1, b0 | in | 0 / vdd | pin code, b1 the MSB; a set bit switches its capacitor in. It drives the array while manual is high, before the first search and after a refclk or start timeout |
| manual | in | 0 / vddd | high: the pin code drives the array and en alone enables the cores. Raised during a search or after done, it stops the search or releases the found code, and when it falls the search starts again from the MSB. After a refclk timeout the pin code stays until the next reset; after a start timeout a manual pulse starts a new search |
| rst_n | in | 0 / vddd | power-up reset, active low, asynchronous; the search starts on the first refclk edges after it rises and waits for the prescaler's count to move before its first settling wait |
| refclk | in | 96 to 104 MHz | the wanted output frequency divided by 25 |
| done | out | 0 / vddd | high once both bits are decided; the code then holds until the next reset or manual rises |
| out_ip, out_qp, out_in, out_qn | out | 0 to vdd | buffered phases, Q lagging I; 20 fF load each |

The search forces the cores and the prescaler on with the MSB's trial code on the array, and waits until the prescaler's count moves (its third pdiv edge after reset), so its first window never counts a core that is not yet running. If no prescaler cycle arrives within 4096 refclk cycles, the pin code applies, en alone enables the cores and done stays low. It then tries the MSB and the LSB, and for each waits 16 refclk cycles, counts the prescaler's output over 64 refclk cycles and keeps the bit when the count reaches 100 less an offset of 4 counts. At the wanted frequency the count is exactly 100, so one count is 1%. If refclk stops during a search, a timeout of 64 prescaler cycles hands the cores back to en and applies the pin code, and done stays low.

## 3 Sign-off

The project is judged by `signoff`, the sign-off command installed on the design machines, which this project needs and does not contain. CI (`.ci/run`) makes a Python virtual environment of its own (.venv, installing python3-venv where it is missing), installs numpy and pytest into it, and runs the two commands of section 4, `make sim` and then `make test`. `make test` runs pytest on the measurement code and then `signoff run` on every configuration in signoff/: signoff/qcore.toml (the drawn core: DRC, LVS, extraction, its rows and its layout fault) and signoff/qvco.toml (the macro on the extracted core, the committed model cards against it, the band-select logic's testbench, reset test and flow, and the planted faults). Only a last line of SIGNOFF PASS is signed off. signoff/qvco.toml includes signoff/qvco.limits.toml, an exact copy of the locked limits, and signoff/pending lists every row that is not met and every planted fault that its row cannot catch cleanly, each with its figure and reason. The qvco run ends in SIGNOFF OPEN on six project rows, all in the pending list with their figures (reenable_settle, settle_time and settle_time_mid read both ways, supply_ramp_settle, amp_hold_drift and bias_settle), and on the MSB gate fault's tuning entry, which gives no value at ss_hot; qcore ends in SIGNOFF PASS. `make test` runs the two configurations side by side, and signoff runs the planted faults side by side too (`-j`, one core for each fault's rerun of its row).

## 4 Use

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaf cells into build/ |
| `make sim` | the main job: builds the netlists, the drawn core's layout and extraction and the model, then runs the start-up bench at tt, code 2, vctrl = vdd/2 and prints its figures; it fails when the run or its measurement does not complete, and leaves the judging of the rows, some of which are listed misses, to `make test`, which runs every other code, end and corner |
| `make test` | pytest, then `signoff run` on every configuration (the CI command) |
| `make model` | compiles the Verilog-A model into build/qvco.osdi with OpenVAF |
| `make cards` | the model cards of the four corners from block runs of qcore on the extracted core (benches/cards.toml), written into model/cards/ with the model's defaults from the tt card, outside CI; the model bench in CI judges the committed cards against the macro |
| `make bandsel` | the band-select testbench, reset test and OpenROAD flow, through signoff |
| `make layout` | draws qcore in Magic into build/layout/qcore.gds |
| `make layout-plot` | the layout picture in doc/plots |
| `make schematic` | every macro bench on the schematic netlists at the four corners, outside CI |
| `make blocks` | the block benches and the bias decision at three corners, outside CI |
| `make loop-gain` | start-up loop gain of one core at the four corners, outside CI |
| `make crossings` | block benches and the macro's start-up at the range crossings, outside CI |
| `make mismatch` | start-up at ss_hot with 30 mismatch samples, outside CI |
| `make review` | start-up on a 1 us and a 10 us supply ramp, over 1 us, and after en low for 1 ns to 10 us at the four corners, outside CI |
| `make code-step` | the array code stepped from 1 to 2 while running, at the four corners, outside CI |
| `make plots` | the datasheet's plots in doc/plots and its table of values from the last sign-off run |

The tools are xschem, ngspice, OpenVAF, Icarus Verilog, OpenROAD-flow-scripts (sky130hd), Magic, KLayout (its Python module draws the layout picture) and signoff, with the sky130A PDK under PDK_ROOT. The Python packages are numpy and pytest, and matplotlib for the plots. The specification names scipy for the measurement code, but nothing here imports it, so it is not installed.

## 5 Bench run times

The times below were printed by scripts/bench_times.py at the end of a CI run (`bash .ci/run` in a fresh clone of 036bb00 with nothing beside it, 8 cores, empty HOME, nothing else running). Each run is timed from the start of its command (its .cmd file) to the last write of its log; a run that waits for a core after it starts, as the planted faults' reruns do when they outnumber the cores, counts that wait. The whole run took 33 minutes 7 seconds of wall time and 151.9 CPU minutes (user and system time of `/usr/bin/time`), against the project's budgets of 35 minutes and 150 CPU minutes, so the CPU budget is missed by 1.9 minutes and stands in the pending list: pytest 120 s, `signoff run signoff/qvco.toml` 994 s for its rows and 772 s for its five planted faults, and `signoff run signoff/qcore.toml` beside it. This machine's speed moves between runs: the clean-clone run of 1a6efa0, whose benches are these, took 170.2 CPU minutes and 37 minutes 34 seconds, with the start-up runs at 48.7 s against 38.1 s on average. The faults run side by side, so their wall time is that of the longest, the MSB gate fault's tuning rerun (770 s; its deck at tt alone takes 223 s against 214 s without the fault). On a 2-core machine the run should take about 80 minutes. The macro benches run with 10 ps steps and the KLU solver (benches/startup_run.inc gives the accuracy: 0.13% lower frequency than 5 ps steps at tt, code 2).

| Bench | Runs | Mean wall time (s) | Longest (s) |
|---|---|---|---|
| amp_hold | 4 | 66.7 | 71.2 |
| amp_loop | 4 | 75.5 | 79.9 |
| bandsel_bench | 1 | 169.2 | 169.2 |
| bandsel_flow | 1 | 190.9 | 190.9 |
| bandsel_reset | 1 | 0.3 | 0.3 |
| buffer_loop | 4 | 0.7 | 0.9 |
| capbank | 4 | 1.1 | 1.6 |
| coupling | 4 | 0.9 | 1.0 |
| disabled | 1 | 3.2 | 3.2 |
| model | 4 | 40.1 | 41.4 |
| noise | 4 | 30.3 | 30.6 |
| prescaler | 4 | 63.7 | 68.6 |
| quadrature | 30 | 40.5 | 49.6 |
| reenable | 8 | 204.9 | 215.5 |
| sequence | 16 | 45.9 | 51.5 |
| startup | 28 | 38.1 | 49.0 |
| supply_settle | 8 | 63.0 | 94.2 |
| tuning | 4 | 237.0 | 260.8 |

The bias rows read the reenable runs, and the model bench runs the committed model cards against one macro start-up a corner; `make cards` (outside CI) runs the block runs that make the cards.

The planted faults reran their rows as follows.

| Fault | Wall time (s) | Rerun |
|---|---|---|
| coil_b_swapped | 106.4 | startup, 3 runs |
| coil_b_swapped_coupling | 14.1 | coupling, 4 runs |
| fault_bandsel_compare | 180.9 | bandsel_bench, 1 run |
| fault_msb_gate | 770.2 | tuning, 4 runs |
| fault_msb_gate_array | 5.1 | capbank, 4 runs |

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: crcore, varactor, capbank, buffer, enable, pbias, prescaler, prescaler_load |
| rtl/ | band-select search in SystemVerilog |
| flow/ | OpenROAD-flow-scripts settings and constraints of the band-select block |
| model/ | Verilog-A model and its generated cards of the four corners |
| layout/ | Magic Tcl scripts that draw qcore and its blocks |
| spice/ | coil model, qcore, qvco and the estimated wire loads |
| benches/ | ngspice decks, bench commands and the configurations run outside CI |
| measure/ | waveform extractors run after each deck |
| scripts/ | finger merging of the extraction, model cards, bench times, plots |
| tests/ | pytest cases, synthetic records in tests/cases, planted faults in tests/faults |
| signoff/ | configurations, locked limits copy and the pending list |
| doc/ | datasheet, decisions, design review, runs outside CI, design failures, results and plots |
