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

RESULTS_TABLE

The rows at ss_cold (1.5 V, 0 C) and ff_hot (1.7 V, 85 C) are listed in doc/results.md with the same run.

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

BENCH_TIMES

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
