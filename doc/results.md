# Sign-off results

The table below is the table that `signoff run signoff/qvco.toml` wrote (build/signoff/qvco/spec/table.md) in the CI run (`bash .ci/run` in a clean clone), copied here unchanged. qcore is simulated from the capacitance extraction of its Magic layout with its fingers merged; the buffers, prescaler and coils are netlists, with estimated wire loads outside qcore. signoff labels a row "on the schematic" whenever any leaf of the run (here the buffer and the prescaler) has no layout, so every macro row below reads so although qcore is extracted. The corners are tt, ss_cold, ss_hot and ff_hot, and the quadrature row takes 30 fixed-seed mismatch samples at tt. The model row compares the Verilog-A model, with the committed card of each corner, with the extracted macro, and the logic rows come from the RTL and the routed band-select block. The same transistor rows on the schematic netlists are in the README.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Q lags I by a quarter period at the buffered outputs, typical | at least 85, at most 95 | 89.802 | deg | tt code=0 | 89.802 | 89.803 | met on the schematic |
| Q lags I by a quarter period at the buffered outputs, every corner | at least 85, at most 95 | 89.594 | deg | ss_cold code=0 | 89.594 | 89.883 | met on the schematic |
| Lowest frequency over codes and control range | at most 2.4 | 2.294 | GHz | ff_hot | 2.1136 | 2.294 | met on the schematic |
| Highest frequency over codes and control range | at least 2.6 | 2.6571 | GHz | ss_hot | 2.6571 | 2.8253 | met on the schematic |
| Part of 2.4 to 2.6 GHz that no code reaches | at most 0 | 0 | MHz | tt | 0 | 0 | met on the schematic |
| Worst frequency error against final, from 100 ns after enable | at most 1 | 0.077756 | % | ss_cold code=2 | 0.0049607 | 0.077756 | met on the schematic |
| Least I and Q tank amplitude against final, from 100 ns after enable | at least 90 | 99.12 | % | tt code=0 | 99.12 | 99.883 | met on the schematic |
| Quadrature error at the buffered outputs, mean and three sigma, no trim | at least -5, at most 5 | -2.3249 | deg | tt, 3sigma of 30 samples | -2.3249 | 2.0454 | met on the schematic |
| Supply power while enabled, buffers included | at most 9 | 6.556 | mW | tt code=3 | 6.0185 | 6.556 | met on the schematic |
| Supply current while disabled | at most 2 | 0.58126 | uA | ff_hot | 0.58126 | 0.58126 | met on the schematic |
| Least output swing into 20 fF as a share of vdd, from 100 ns after enable | at least 60 | 74.525 | % | ss_cold code=0 | 74.525 | 92.692 | met on the schematic |
| Phase margin of the buffer self-bias loop, loaded by its next stage | at least 45 | 75.68 | deg | ss_cold | 75.68 | 85.45 | met on the schematic |
| Model frequency against the transistors at code 2 and vctrl = vdd/2 | at most 2 | 0.25534 | % | ss_cold | 0.13027 | 0.25534 | met on the schematic |
| Failures of the self-checking band-select testbench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown output bits after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack after routing, slow and fast corners, 5% derate | at least 0 | 0.4474 | ns | tt | 0.4474 | 0.4474 | met |
| Worst hold slack after routing, slow and fast corners, 5% derate | at least 0 | 0.2104 | ns | tt | 0.2104 | 0.2104 | met |
| Routing and antenna violations after routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| I and Q tank amplitude imbalance, final values | at most 5 | 1.27 | % | tt code=0 | 0.7878 | 1.27 | met on the schematic (stretch) |
| Phase noise at 1 MHz offset, code 2, Leeson estimate from tank Q and .noise | at most -105 | -105.85 | dBc/Hz | ff_hot | -107.49 | -105.85 | met on the schematic (stretch) |
| Q lags I 100 ns after a Q-leading start | at least 85, at most 95 | 89.571 | deg | ss_cold code=0 vend=0 | 89.571 | 89.972 | met on the schematic |
| Q lags I 100 ns after a Q-leading re-enable, 20 ns off | at least 85, at most 95 | 89.627 | deg | ss_cold code=0 vend=0 | 89.627 | 89.946 | met on the schematic |
| Worst settling time of the bias nodes after enable, 2 ns running mean within 10% | at most 15 | 49.2 | ns | ff_hot code=0 | 26.11 | 49.2 | missed on the schematic |
| Lowest voltage on a bias node with an n+ junction, 0 to 200 ns | at least -0.2 | -0.098527 | V | tt code=3 | -0.098527 | 0.98257 | met on the schematic |
| Highest voltage above vdd on a bias node with a p+ junction, 0 to 200 ns | at most 0.2 | -0.12403 | V | ff_hot code=0 | -0.29918 | -0.12403 | met on the schematic |
| Time after enable from which frequency and amplitude stay within the settling bounds, ends of the control range | at most 70 | 109.21 | ns | ss_cold code=0 vend=0 | 73.628 | 109.21 | missed on the schematic |
| Time after enable from which frequency and amplitude stay within the settling bounds, vctrl = vdd/2 | at most 70 | 111.16 | ns | ss_cold code=2 | 77.358 | 111.16 | missed on the schematic |
| Differential tank peak amplitude, final, lesser of tanks I and Q | at least 0.35 | 0.37599 | V | ss_cold code=0 vend=1 | 0.37599 | 0.4337 | met on the schematic |
| Supply power while enabled, buffers included, every corner | at most 9 | 8.5736 | mW | ff_hot code=3 vend=0 | 4.6301 | 8.5736 | met on the schematic |
| Time after vdd reaches 95% from which frequency and amplitude stay within the settling bounds, en tied high | at most 100 | 128.77 | ns | ss_cold code=3 ramp=500n | 67.471 | 128.77 | missed on the schematic |
| Latest settling time after the enables at 0, 700 and 1140 ns of the burst pattern | at most 100 | 165.23 | ns | ss_cold code=3 | 109.04 | 165.23 | missed on the schematic |
| Supply power while enabled at the ends of the control range, buffers included | at most 9 | 6.5967 | mW | tt code=3 vend=0 | 6.0339 | 6.5967 | met on the schematic |
| Lag of the current that tank I injects into core Q through coil A | at least 20, at most 45 | 25.105 | deg | ff_hot | 25.105 | 39.472 | met on the schematic |
| Lag of the current that tank Q injects into core I through coil B, inverted | at least 20, at most 45 | 25.131 | deg | ff_hot | 25.131 | 39.351 | met on the schematic |
| Phase margin of the buffer output stage's self-bias loop, 25 fF load | at least 45 | 100.87 | deg | ff_hot | 100.87 | 108.57 | met on the schematic |
| MSB capacitance step over the LSB step, array alone at 2.5 GHz | at least 1.8, at most 2.2 | 2.0343 |  | ff_hot | 2.0136 | 2.0343 | met on the schematic |
| Phase margin of the amplitude loop, from the overshoot of a target step | at least 45 | 71.517 | deg | tt code=0 vend=1 | 71.517 | 73.79 | met on the schematic |
| Drift of the amplitude loop's vc over 10 us with en low, from its settled value at the fall | at most 18 | 832.1 | mV | ff_hot | 291.91 | 832.1 | missed on the schematic |
| Fewest out_ip cycles in one pdiv cycle at the highest frequency, real buffer driving | at least 16 | 16 |  | tt | 16 | 16 | met on the schematic |
| Most out_ip cycles in one pdiv cycle at the highest frequency, real buffer driving | at most 16 | 16 |  | tt | 16 | 16 | met on the schematic |
