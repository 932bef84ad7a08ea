# Sign-off results

The table below is the table that `signoff run signoff/qvco.toml` wrote (build/signoff/qvco/spec/table.md), copied here unchanged. Every figure comes from the schematic netlists with estimated wire loads, at the corners tt, ss_cold and ff_hot and, for the quadrature row, 30 fixed-seed mismatch samples at tt. The rows that are not measured belong to the model and the band-select logic, which are not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Q lags I by a quarter period at the buffered outputs, typical | at least 85, at most 95 | 89.676 | deg | tt code=2 | 89.676 | 89.73 | met on the schematic |
| Q lags I by a quarter period at the buffered outputs, every corner | at least 85, at most 95 | 89.535 | deg | ss_cold code=0 | 89.535 | 89.77 | met on the schematic |
| Lowest frequency over codes and control range | at most 2.4 | 2.3604 | GHz | ff_hot | 2.1394 | 2.3604 | met on the schematic |
| Highest frequency over codes and control range | at least 2.6 | 2.7647 | GHz | ss_cold | 2.7647 | 2.9818 | met on the schematic |
| Part of 2.4 to 2.6 GHz that no code reaches | at most 0 | 0 | MHz | tt | 0 | 0 | met on the schematic |
| Worst frequency error against final, from 100 ns after enable | at most 1 | 0.21805 | % | ss_cold code=3 | 0.010666 | 0.21805 | met on the schematic |
| Least I and Q tank amplitude against final, from 100 ns after enable | at least 90 | 99.082 | % | ss_cold code=2 | 99.082 | 99.99 | met on the schematic |
| Quadrature error at the buffered outputs, mean and three sigma, no trim | at least -5, at most 5 | -3.6465 | deg | tt, 3sigma of 30 samples | -3.6465 | 2.4324 | met on the schematic |
| Supply power while enabled, buffers included | at most 9 | 8.2923 | mW | tt code=0 | 7.1703 | 8.2923 | met on the schematic |
| Supply current while disabled | at most 2 | 0.4357 | uA | ff_hot | 0.4357 | 0.4357 | met on the schematic |
| Least output swing into 20 fF as a share of vdd, from 100 ns after enable | at least 60 | 62.276 | % | ss_cold code=3 | 62.276 | 100.65 | met on the schematic |
| Phase margin of the buffer self-bias loop, loaded by its next stage | at least 45 | 74.45 | deg | ss_cold | 74.45 | 80.51 | met on the schematic |
| Model frequency against the transistors at code 2 and vctrl = vdd/2 | at most 2 |  | % |  |  |  | not measured |
| Failures of the self-checking band-select testbench around the model | at most 0 |  |  |  |  |  | not measured |
| Unknown output bits after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack after routing, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack after routing, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and antenna violations after routing | at most 0 |  |  |  |  |  | not measured |
| I and Q tank amplitude imbalance, final values | at most 5 | 1.0864 | % | tt code=3 | 0.24541 | 1.0864 | met on the schematic (stretch) |
| Phase noise at 1 MHz offset, code 2, Leeson estimate from tank Q and .noise | at most -105 | -107.2 | dBc/Hz | ss_cold | -109.11 | -107.2 | met on the schematic (stretch) |
| Q lags I 100 ns after a Q-leading start | at least 85, at most 95 | 89.628 | deg | ss_cold code=0 vend=0 | 89.628 | 89.892 | met on the schematic |
| Q lags I 100 ns after a Q-leading re-enable, 20 ns off | at least 85, at most 95 | 89.635 | deg | ss_cold code=0 vend=0 | 89.635 | 89.893 | met on the schematic |
