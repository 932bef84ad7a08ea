# Sign-off results

The table below is the table that `signoff run signoff/qvco.toml` wrote (build/signoff/qvco/spec/table.md) in the CI run (`bash .ci/run` in a clean clone), copied here unchanged. qcore is simulated from the capacitance extraction of its Magic layout with its fingers merged; the buffers, prescaler and coils are netlists, with estimated wire loads outside qcore. signoff labels a row "on the schematic" whenever any leaf of the run (here the buffer and the prescaler) has no layout, so every macro row below reads so although qcore is extracted. The corners are tt, ss_cold, ss_hot and ff_hot, and the quadrature row takes 30 fixed-seed mismatch samples at tt. The model row compares the Verilog-A model with the extracted macro, and the logic rows come from the RTL and the routed band-select block. The same transistor rows on the schematic netlists are in the README.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Q lags I by a quarter period at the buffered outputs, typical | at least 85, at most 95 | 89.887 | deg | tt code=0 | 89.887 | 89.887 | met on the schematic |
| Q lags I by a quarter period at the buffered outputs, every corner | at least 85, at most 95 | 89.758 | deg | ff_hot code=3 | 89.758 | 89.894 | met on the schematic |
| Lowest frequency over codes and control range | at most 2.4 | 2.3192 | GHz | ff_hot | 2.1181 | 2.3192 | met on the schematic |
| Highest frequency over codes and control range | at least 2.6 | 2.6823 | GHz | ss_hot | 2.6823 | 2.8713 | met on the schematic |
| Part of 2.4 to 2.6 GHz that no code reaches | at most 0 | 0 | MHz | tt | 0 | 0 | met on the schematic |
| Worst frequency error against final, from 100 ns after enable | at most 1 | 0.011699 | % | tt code=0 | 0.0024498 | 0.011699 | met on the schematic |
| Least I and Q tank amplitude against final, from 100 ns after enable | at least 90 | 99.949 | % | ss_cold code=0 | 99.949 | 99.98 | met on the schematic |
| Quadrature error at the buffered outputs, mean and three sigma, no trim | at least -5, at most 5 | -2.4512 | deg | tt, 3sigma of 30 samples | -2.4512 | 2.1467 | met on the schematic |
| Supply power while enabled, buffers included | at most 9 | 7.9426 | mW | tt code=0 | 6.9566 | 7.9426 | met on the schematic |
| Supply current while disabled | at most 2 | 0.54928 | uA | ff_hot | 0.54928 | 0.54928 | met on the schematic |
| Least output swing into 20 fF as a share of vdd, from 100 ns after enable | at least 60 | 63.639 | % | ss_cold code=3 | 63.639 | 95.102 | met on the schematic |
| Phase margin of the buffer self-bias loop, loaded by its next stage | at least 45 | 75.68 | deg | ss_cold | 75.68 | 85.45 | met on the schematic |
| Model frequency against the transistors at code 2 and vctrl = vdd/2 | at most 2 | 0.010224 | % | ss_cold | 0.002462 | 0.010224 | met on the schematic |
| Failures of the self-checking band-select testbench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown output bits after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack after routing, slow and fast corners, 5% derate | at least 0 | 0.3605 | ns | tt | 0.3605 | 0.3605 | met |
| Worst hold slack after routing, slow and fast corners, 5% derate | at least 0 | 0.2399 | ns | tt | 0.2399 | 0.2399 | met |
| Routing and antenna violations after routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| I and Q tank amplitude imbalance, final values | at most 5 | 1.167 | % | tt code=2 | 0.37195 | 1.167 | met on the schematic (stretch) |
| Phase noise at 1 MHz offset, code 2, Leeson estimate from tank Q and .noise | at most -105 | -106.11 | dBc/Hz | ss_cold | -108.81 | -106.11 | met on the schematic (stretch) |
| Q lags I 100 ns after a Q-leading start | at least 85, at most 95 | 89.766 | deg | ff_hot code=3 vend=0 | 89.766 | 90.063 | met on the schematic |
| Q lags I 100 ns after a Q-leading re-enable, 20 ns off | at least 85, at most 95 | 89.766 | deg | ff_hot code=3 vend=0 | 89.766 | 90.062 | met on the schematic |
| Worst settling time of the bias nodes after enable, 2 ns running mean within 10% | at most 15 | 18.84 | ns | ss_cold code=0 | 8.13 | 18.84 | missed on the schematic |
| Lowest voltage on a bias node with an n+ junction, 0 to 200 ns | at least -0.2 | -0.1055 | V | tt code=3 | -0.1055 | 1.0228 | met on the schematic |
| Highest voltage above vdd on a bias node with a p+ junction, 0 to 200 ns | at most 0.2 | -0.12672 | V | ff_hot code=0 | -0.29566 | -0.12672 | met on the schematic |
| Time after enable from which frequency and amplitude stay within the settling bounds | at most 70 | 27.838 | ns | ss_cold code=0 vend=0.5 | 4.6381 | 27.838 | met on the schematic |
| Supply power while enabled at the ends of the control range, buffers included | at most 9 | 8.2186 | mW | tt code=0 vend=1 | 6.8831 | 8.2186 | met on the schematic |
| Lag of the current that tank I injects into core Q through coil A | at least 20, at most 45 | 43.211 | deg | ss_hot | 27.979 | 43.211 | met on the schematic |
| Lag of the current that tank Q injects into core I through coil B, inverted | at least 20, at most 45 | 43.15 | deg | ss_hot | 28.027 | 43.15 | met on the schematic |
| Phase margin of the buffer output stage's self-bias loop, 25 fF load | at least 45 | 100.87 | deg | ff_hot | 100.87 | 108.57 | met on the schematic |
| Fewest out_ip cycles in one pdiv cycle at the highest frequency, real buffer driving | at least 16 | 16 |  | tt | 16 | 16 | met on the schematic |
| Most out_ip cycles in one pdiv cycle at the highest frequency, real buffer driving | at most 16 | 16 |  | tt | 16 | 16 | met on the schematic |
