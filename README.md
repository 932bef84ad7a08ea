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

## 1 Results at typical

The table below gives the figures at tt (1.6 V, 25 C) from `signoff run signoff/qvco.toml`. Every figure comes from the schematic netlists with estimated wire loads, since no block is drawn yet. Limits are the specification's.

| Figure | Value at tt | Limit | Run | Netlist |
|---|---|---|---|---|
| Q lag at the outputs, codes 0, 2, 3 | 89.73, 89.68, 89.69 deg | 85 to 95 deg | startup | schematic |
| Final frequency, codes 0, 2, 3 (vctrl = vdd/2) | 2.661, 2.382, 2.274 GHz | | startup | schematic |
| Frequency error from 100 ns, worst code | 0.055 % | 1 % or less | startup | schematic |
| Tank amplitude from 100 ns, least code | 99.98 % of final | 90 % or more | startup | schematic |
| Supply power, codes 0, 2, 3 | 8.29, 7.52, 7.17 mW | 9 mW or less | startup | schematic |
| Output swing from 100 ns, least | 100.2 % of vdd | 60 % or more | startup | schematic |
| Tuning range over codes and vctrl | 2.241 to 2.876 GHz, no gap in 2.4 to 2.6 | 2.4 to 2.6 GHz covered | tuning | schematic |
| Quadrature error, mean and 3 sigma, 30 samples | -0.61 +/- 3.04 deg (-3.65 to 2.43) | within +/- 5 deg | quadrature | schematic |
| Q lag after a Q-leading start and re-enable | 89.71 to 89.89 deg | 85 to 95 deg (own row) | sequence | schematic |
| Buffer self-bias loop phase margin | 75.0 deg | 45 deg or more | buffer_loop | schematic |
| I/Q amplitude imbalance (stretch) | 1.09 % worst | 5 % or less | startup | schematic |
| Phase noise at 1 MHz, code 2 (stretch, Leeson estimate) | -109.1 dBc/Hz | -105 dBc/Hz or better | noise | schematic |
| Disabled supply current (ff_hot only) | 0.44 uA | 2 uA or less | disabled | schematic |

Every row also holds at ss_cold (1.5 V, 0 C) and ff_hot (1.7 V, 85 C). The full table of that run, with the worst corner of each row, is in doc/results.md, and `make plots` drew the start-up at tt (doc/plots/startup_tt.png) and the tuning curves at the three corners (doc/plots/tuning.png) from it.

![Tuning at three corners](doc/plots/tuning.png)

Changes from the published transformer-feedback, current-reuse design are listed below with their reasons. The datasheet, which is not written yet, will carry them too.

| Change | Reason | Record |
|---|---|---|
| PMOS gates AC-coupled and biased from a constant-gm replica (pbias), NMOS still diode-connected through the primary | the DC-coupled pair did not start at ss_cold and drew 2.1 mA per core at tt | doc/bias_decision.rst |
| 10 ohm and 3 pF at each core source | gives the coupling a 19 to 44 degree lag, so the Q-lagging order is favoured | doc/failures/core-coupling-phase.rst |
| 1.5 to 1.7 V supply with nfet_01v8_lvt and pfet_01v8 cores | both thresholds and overdrive must fit below the supply when slow and cold | the specification |
| lvt inverters in the buffers | standard-Vt inverters gave about 20% swing at ss_cold | doc/failures/buffer-standard-vt-swing.rst |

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

The project is judged by `signoff`, the sign-off command installed on the design machines, which this project needs and does not contain. `make test` runs pytest on the measurement code and then `signoff run` on every configuration in signoff/. Only a last line of SIGNOFF PASS is signed off. The configuration signoff/qvco.toml includes signoff/qvco.limits.toml, an exact copy of the locked limits, and signoff/pending lists every row that is not met and every part of the specification that is not built yet. While the model, the band-select logic and the layout are missing, the run ends in SIGNOFF FAIL on their rows, and every transistor row is met.

## 4 Use

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaf cells into build/ |
| `make sim` | the main job: start-up at tt for codes 0, 2 and 3, printing its figures |
| `make test` | pytest, then `signoff run` on every configuration (the CI command) |
| `make blocks` | the block benches and the bias decision at the three corners, outside CI |
| `make plots` | the plots in doc/plots from the last sign-off run |

The tools are xschem, ngspice and signoff with the sky130A PDK under PDK_ROOT. The Python packages are numpy and pytest, and matplotlib for the plots. The specification names scipy for the measurement code, but nothing here imports it, so it is not installed.

## 5 Bench run times

The times below were printed by scripts/bench_times.py at the end of a CI run (`bash .ci/run` in a fresh clone, 8 cores, empty HOME). The whole sign-off run took 4 minutes 10 seconds of wall time and 26 CPU minutes, against the 230 CPU minutes that the plan estimated, because one 200 ns run of the whole macro takes under half a CPU minute.

| Bench | Runs | Mean wall time (s) | Longest (s) |
|---|---|---|---|
| startup | 9 | 26.9 | 29.6 |
| tuning | 3 | 71.4 | 77.5 |
| quadrature | 30 | 24.8 | 31.5 |
| sequence | 12 | 23.6 | 25.2 |
| disabled | 1 | 1.0 | 1.0 |
| noise | 3 | 6.8 | 7.3 |
| buffer_loop | 3 | 0.5 | 0.6 |

The planted fault reran function_tt in 19 s.

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: crcore, varactor, capbank, buffer, enable, pbias |
| spice/ | coil model, qcore, qvco and the estimated wire loads |
| benches/ | ngspice decks, the buffer loop-gain command and the block benches |
| measure/ | waveform extractors run after each deck |
| tests/ | pytest cases, synthetic records in tests/cases, planted faults in tests/faults |
| signoff/ | configuration, locked limits copy and the pending list |
| doc/ | bias decision, design review, design failures, results and plots |
