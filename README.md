# rumba-quad

rumba-quad is a quadrature LC oscillator macro for 2.4 to 2.6 GHz on SKY130 (sky130A). It clocks a die-to-die link and gives a settled I/Q clock within 100 ns of enable, so the link can be gated off between bursts. Two complementary current-reuse LC cores each drive the primary of one transformer. Each transformer's two secondaries sit in the other core's source leads, which locks the pair in quadrature without a tail source, and transformer B couples with the opposite sense to A so that Q lags I. Nfet_01v8 varactors and a 2-bit switched MIM array tune each tank, and four AC-coupled, self-biased inverter buffers drive the four phases. One nfet_01v8 footer per core and one per buffer power the macro down when en is low.

```
   vctrl  b1 b0      en                                   coil A: primary ip-in
     |      |        |                                    secondaries vdd-spq, snq-footq
 +---+------+--------+------------- qcore -------------+  coil B: primary qp-qn
 |  varactor I   capbank I   crcore I   footer I       |  secondaries vdd-spi, sni-footi,
 |  varactor Q   capbank Q   crcore Q   footer Q       |  opposite sense
 |  pbias        vdd decoupling (101 pF)               |
 +--+--+--+--+------------+--+--+--+-------------------+
    ip in qp qn           spi sni spq snq
    |  |  |  |
    4 x buffer --> out_ip  out_qp  out_in  out_qn   (0, 90, 180, 270 degrees lag)
```

## 1 Results

The table gives each row of signoff/qvco.toml on the schematic and on the drawn core. The extracted column is from `signoff run signoff/qvco.toml`, which simulates qcore from the capacitance extraction of its Magic layout (fingers merged back into their devices) with the coils and buffers as netlists and estimated wire loads outside qcore. The schematic column is from `make schematic`, the same benches on every cell's schematic netlist. Both columns are of the same circuit. Worst is over the four locked corners tt (1.6 V, 25 C), ss_cold (1.5 V, 0 C), ss_hot (1.5 V, 85 C, res and cap high) and ff_hot (1.7 V, 85 C), the codes and vctrl ends that each row names; tt lists the codes in the row's order (0, 2, 3, and with vctrl ends 0/low, 0/high, 3/low, 3/high). Limits are the specification's, or the project's own where the row is marked so.

| Row | Limit | Schematic, tt | Schematic, worst | Extracted, tt | Extracted, worst | Bench |
|---|---|---|---|---|---|---|
| Q lag at the outputs, codes 0, 2, 3 | 85 to 95 deg | 89.7, 89.55, 89.55 | 89.49 (ss_cold) | 89.65, 89.62, 89.61 | 89.56 (ff_hot) | startup |
| Lowest frequency | 2.4 GHz or less | 2.315 | 2.438 (ff_hot) | 2.211 | 2.32 (ff_hot) | tuning |
| Highest frequency | 2.6 GHz or more | 3.056 | 2.939 (ss_hot) | 2.78 | 2.683 (ss_hot) | tuning |
| Part of 2.4 to 2.6 GHz no code reaches | 0 MHz | 0 | 38.11 (ff_hot) | 0 | 0 (tt) | tuning |
| Frequency error from 100 ns | 1 % or less | 0.02163, 0.01131, 0.008392 | 0.02163 (tt) | 0.01161, 0.006003, 0.004682 | 0.01161 (tt) | startup |
| Tank amplitude from 100 ns | 90 % of final or more | 99.97, 99.95, 99.97 | 99.95 (tt) | 99.95, 99.97, 99.98 | 99.95 (tt) | startup |
| Quadrature error, 30 samples at tt, mean -/+ 3 sigma | within +/- 5 deg | -4.086, 2.723 | -4.086 to 2.723 | -3.271, 2.885 | -3.271 to 2.885 | quadrature |
| Supply power at tt, vctrl = vdd/2 | 9 mW or less | 8.863, 7.954, 7.583 | 8.863 (tt) | 7.697, 6.961, 6.7 | 7.697 (tt) | startup |
| Supply power at tt, vctrl 0.2 V and vdd - 0.2 V (project row) | 9 mW or less | 8.759, 9.277, 7.471, 7.862 | 9.277 (tt) | 7.601, 7.975, 6.628, 6.903 | 7.975 (tt) | startup |
| Disabled supply current at ff_hot | 2 uA or less | - | 0.4503 (ff_hot) | - | 0.4504 (ff_hot) | disabled |
| Output swing from 100 ns | 60 % of vdd or more | 102.5, 103, 102.9 | 77.05 (ss_cold) | 101.9, 101.3, 100.8 | 66.68 (ss_cold) | startup |
| Buffer self-bias loop phase margin | 45 deg or more | 71.42 | 70.4 (ss_hot) | 71.42 | 70.4 (ss_hot) | buffer_loop |
| I/Q amplitude imbalance (stretch) | 5 % or less | 0.5687, 0.9734, 1.102 | 1.102 (tt) | 0.9962, 1.164, 1.123 | 1.164 (tt) | startup |
| Phase noise at 1 MHz, code 2, Leeson estimate (stretch) | -105 dBc/Hz or less | -109.3 | -106.6 (ss_hot) | -108.5 | -106.1 (ss_cold) | noise |
| Q lag after a Q-leading start (project row) | 85 to 95 deg | 89.7, 89.92, 89.59, 89.62 | 89.53 (ff_hot) | 89.69, 89.81, 89.63, 89.66 | 89.57 (ff_hot) | sequence |
| Q lag after a Q-leading re-enable (project row) | 85 to 95 deg | 89.7, 89.92, 89.59, 89.62 | 89.53 (ff_hot) | 89.69, 89.81, 89.63, 89.66 | 89.57 (ff_hot) | sequence |
| Settling time after enable, codes 0 and 3, vctrl 0.2 V, vdd/2 and vdd - 0.2 V (project row) | 70 ns or less | 5.453, 18.06, 5.392, 6.98, 17.86, 6.521 | 29.51 (ss_cold) | 7.325, 22.01, 6.38, 9.196, 18.87, 8.245 | 27.83 (ss_cold) | startup |
| Bias-node settling after enable (project row) | 15 ns or less | not run | not run | 15.18, 16.05 | 18.84 (ss_cold) | bias_settle |
| Lowest bias node with an n+ junction (project row) | -0.2 V or more | not run | not run | 0.749, -0.1059 | -0.1059 (tt) | bias_settle |
| Highest bias node with a p+ junction, above vdd (project row) | 0.2 V or less | not run | not run | -0.1983, -0.1983 | -0.1267 (ff_hot) | bias_settle |
| Coupling lag through coil A, code 2 (project row) | 20 to 45 deg | 31.62 | 26.33 to 41.59 | 33.17 | 27.97 to 43.2 | coupling |
| Coupling lag through coil B, inverted, code 2 (project row) | 20 to 45 deg | 31.62 | 26.34 to 41.5 | 33.21 | 28.01 to 43.14 | coupling |

The bias nodes settle in 18.8 ns at worst against the project's 15 ns budget, which stays in the pending list with its figure; every other transistor row is met on the extracted core. The schematic column lacks the drawn core's wiring (about 60 fF from each tank node to vss, 47 fF across each tank and 31 fF on each PMOS gate), for which the tank trim and the PMOS gate coupling were resized. On the schematic the band therefore sits about 4% higher, which leaves 38 MHz uncovered at the bottom at ff_hot, and tt power at code 0, vctrl = vdd - 0.2 V reads 9.28 mW, over the 9 mW limit; both are met on the extracted core. The bias_settle bench reads the extracted core's flat node names, so it has no schematic figures. The full table of the extracted run is in Sign-off results (doc/). `make plots` drew the start-up at tt (doc/plots/startup_tt.png) and the tuning curves at the four corners (doc/plots/tuning.png) from that sign-off run on the extracted core.

![Tuning at four corners, extracted core](doc/plots/tuning.png)

Runs outside CI (the start-up on a supply ramp, after short en-low pulses and over 1 us; 30 mismatch samples at ss_hot; the start-up loop gain; the range crossings) are recorded in Runs outside CI (doc/). At ss_hot, code 3, 3 of the 30 mismatch samples put Q 95.5 to 95.8 degrees behind I, outside 85 to 95 degrees; the specification's quadrature row reads mismatch at tt, where it is met, and the ss_hot miss is listed.

### The drawn core

qcore (both cores, varactors and arrays, pbias, the enable footers and 101 pF of vdd decoupling) is drawn by a Magic Tcl script (layout/qcore.tcl and one script per block), which `make layout` runs into build/layout/. The I and Q halves are mirror images, each tank's p and n sides are symmetric, the pins to the transformers leave on the top edge, wide devices are split into fingers with dummies at both ends, and guard rings surround the cores. `signoff run signoff/qcore.toml` gives SIGNOFF PASS: zero DRC errors in KLayout and Magic, an LVS match, the capacitance extraction, one row on qcore alone (its supply current with en low), and the layout fault (one varactor gate strap left off) caught by LVS. The cell is 358 by 514.7 um (1.843e5 um2).

![qcore layout](doc/plots/qcore_layout.png)

Changes from the published transformer-feedback, current-reuse design are listed below with their reasons. The datasheet, which is not written yet, will carry them too.

| Change | Reason | Record in doc/ |
|---|---|---|
| PMOS gates AC-coupled and biased from a constant-gm replica (pbias), NMOS still diode-connected through the primary | the DC-coupled pair did not start at ss_cold and drew 2.1 mA per core at tt | Core bias decision |
| 10 ohm and 3 pF at each core source | gives the coupling a 19 to 44 degree lag, so the Q-lagging order is favoured | failure note "Coupling phase missing from the first source network" |
| 1.5 to 1.7 V supply with nfet_01v8_lvt and pfet_01v8 cores | both thresholds and overdrive must fit below the supply when slow and cold | the specification |
| lvt inverters in the buffers | standard-Vt inverters gave about 20% swing at ss_cold | failure note "Buffer swing with standard-Vt inverters" |
| enable kick and a faster reference in pbias, clamps gated by the bit pins | the bias nodes took 40 to 80 ns to settle after enable, so code 3 did not start within 180 ns at ss_hot | Start-up decision |
| tank trim 10.1 x 10.1 and PMOS gate coupling 11 x 11 | the drawn core's wiring lowered the band by 3.8% and the swing at ss_cold by 10 points | failure note "Band and swing lost to the drawn core's wiring" |

## 2 Pins

The macro's pins are listed below. Digital inputs are CMOS levels of vdd.

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.5 to 1.7 V | cores, buffers, array drivers |
| en | in | 0 / vdd | enables cores and buffers; low parks the outputs low |
| vctrl | in | 0.2 V to vdd - 0.2 V | varactor control |
| b1, b0 | in | 0 / vdd | array code, b1 the MSB; a set bit switches its capacitor in |
| out_ip, out_qp, out_in, out_qn | out | 0 to vdd | buffered phases, Q lagging I; 20 fF load each |

The band-select pins (vddd, refclk, rst_n, manual, done) belong to logic that is not built yet.

## 3 Sign-off

The project is judged by `signoff`, the sign-off command installed on the design machines, which this project needs and does not contain. `make test` runs pytest on the measurement code and then `signoff run` on every configuration in signoff/: signoff/qcore.toml (the drawn core: DRC, LVS, extraction, its rows and its layout fault) and signoff/qvco.toml (the macro on the extracted core). Only a last line of SIGNOFF PASS is signed off. signoff/qvco.toml includes signoff/qvco.limits.toml, an exact copy of the locked limits, and signoff/pending lists every row that is not met, every part of the specification that is not built yet and the rules for the parts to come. While the model and the band-select logic are missing, the qvco run ends in SIGNOFF OPEN on their rows and the bias-settling budget; qcore ends in SIGNOFF PASS.

## 4 Use

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaf cells into build/ |
| `make sim` | the main job: start-up at tt for codes 0, 2 and 3, printing its figures |
| `make test` | pytest, then `signoff run` on every configuration (the CI command) |
| `make layout` | draws qcore in Magic into build/layout/qcore.gds |
| `make layout-plot` | the layout picture in doc/plots |
| `make schematic` | every macro bench on the schematic netlists at the four corners, outside CI |
| `make blocks` | the block benches and the bias decision at three corners, outside CI |
| `make loop-gain` | start-up loop gain of one core at the four corners, outside CI |
| `make crossings` | block benches and the macro's start-up at the range crossings, outside CI |
| `make mismatch` | start-up at ss_hot with 30 mismatch samples, outside CI |
| `make review` | start-up on a supply ramp, after short en-low pulses and over 1 us, outside CI |
| `make plots` | the start-up and tuning plots in doc/plots from the last sign-off run |

The tools are xschem, ngspice, Magic, KLayout (its Python module draws the layout picture) and signoff, with the sky130A PDK under PDK_ROOT. The Python packages are numpy and pytest, and matplotlib for the plots. The specification names scipy for the measurement code, but nothing here imports it, so it is not installed.

## 5 Bench run times

The times below were printed by scripts/bench_times.py at the end of a CI run (`bash .ci/run` in a fresh clone, 8 cores, empty HOME). The whole CI run took 6 minutes 30 seconds of wall time and 38 CPU minutes: pytest 40 s, `signoff run signoff/qcore.toml` (Magic layout, extraction, DRC, LVS, its row and layout fault) about 1.5 minutes, and `signoff run signoff/qvco.toml` 272 s for its rows and 25 s for its two planted faults, every macro run on the extracted core.

| Bench | Runs | Mean wall time (s) | Longest (s) |
|---|---|---|---|
| startup | 36 | 20.7 | 24.8 |
| tuning | 4 | 57.7 | 60.0 |
| quadrature | 30 | 19.5 | 22.4 |
| sequence | 16 | 22.4 | 25.3 |
| bias_settle | 8 | 19.9 | 20.4 |
| disabled | 1 | 0.6 | 0.6 |
| noise | 4 | 6.7 | 8.2 |
| buffer_loop | 4 | 0.4 | 0.4 |
| coupling | 4 | 0.3 | 0.4 |

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: crcore, varactor, capbank, buffer, enable, pbias |
| layout/ | Magic Tcl scripts that draw qcore and its blocks |
| spice/ | coil model, qcore, qvco and the estimated wire loads |
| benches/ | ngspice decks, bench commands and the configurations run outside CI |
| measure/ | waveform extractors run after each deck |
| scripts/ | finger merging of the extraction, bench times, plots |
| tests/ | pytest cases, synthetic records in tests/cases, planted faults in tests/faults |
| signoff/ | configurations, locked limits copy and the pending list |
| doc/ | decisions, design review, runs outside CI, design failures, results and plots |
