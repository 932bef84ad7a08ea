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

@TABLE@

The bias nodes settle in 18.8 ns at worst against the project's 15 ns budget, which stays in the pending list with its figure; every other transistor row is met on the extracted core. The full table of the extracted run is in Sign-off results (doc/). `make plots` drew the start-up at tt (doc/plots/startup_tt.png) and the tuning curves at the four corners (doc/plots/tuning.png) from that sign-off run on the extracted core.

![Tuning at four corners, extracted core](doc/plots/tuning.png)

Runs outside CI (the start-up on a supply ramp, after short en-low pulses and over 1 us; 30 mismatch samples at ss_hot; the start-up loop gain; the range crossings) are recorded in Runs outside CI (doc/). At ss_hot, code 3, 3 of the 30 mismatch samples put Q 95.5 to 95.8 degrees behind I, outside 85 to 95 degrees; the specification's quadrature row reads mismatch at tt, where it is met, and the ss_hot miss is listed.

### The drawn core

qcore (both cores, varactors and arrays, pbias, the enable footers and 101 pF of vdd decoupling) is drawn by a Magic Tcl script (layout/qcore.tcl and one script per block), which `make layout` runs into build/layout/. The I and Q halves are mirror images, each tank's p and n sides are symmetric, the pins to the transformers leave on the top edge, wide devices are split into fingers with dummies at both ends, and guard rings surround the cores. `signoff run signoff/qcore.toml` gives SIGNOFF PASS: zero DRC errors in KLayout and Magic, an LVS match, the capacitance extraction, its coupling rows on qcore alone, and the layout fault (one varactor gate strap left off) caught by LVS. The cell is 358 by 514.7 um (1.843e5 um2).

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

@TIMES@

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
