# Sign-off results

The table below is the table that `signoff run signoff/qvco.toml` wrote (build/signoff/qvco/spec/table.md), copied here unchanged. qcore is simulated from the capacitance extraction of its Magic layout with its fingers merged; the buffers and coils are netlists, with estimated wire loads outside qcore. signoff labels a row "on the schematic" whenever any leaf of the run (here the buffer) has no layout, so every row below reads so although qcore is extracted. The corners are tt, ss_cold, ss_hot and ff_hot, and the quadrature row takes 30 fixed-seed mismatch samples at tt. The rows that are not measured belong to the model and the band-select logic, which are not built yet. The same rows on the schematic netlists are in the README.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Q lags I by a quarter period at the buffered outputs, typical | at least 85, at most 95 | 89.615 | deg | tt code=3 | 89.615 | 89.653 | met on the schematic |
| Q lags I by a quarter period at the buffered outputs, every corner | at least 85, at most 95 | 89.557 | deg | ff_hot code=3 | 89.557 | 89.796 | met on the schematic |
| Lowest frequency over codes and control range | at most 2.4 | 2.3197 | GHz | ff_hot | 2.1183 | 2.3197 | met on the schematic |
| Highest frequency over codes and control range | at least 2.6 | 2.6827 | GHz | ss_hot | 2.6827 | 2.8718 | met on the schematic |
| Part of 2.4 to 2.6 GHz that no code reaches | at most 0 | 0 | MHz | tt | 0 | 0 | met on the schematic |
| Worst frequency error against final, from 100 ns after enable | at most 1 | 0.011614 | % | tt code=0 | 0.0023795 | 0.011614 | met on the schematic |
| Least I and Q tank amplitude against final, from 100 ns after enable | at least 90 | 99.948 | % | tt code=0 | 99.948 | 99.981 | met on the schematic |
| Quadrature error at the buffered outputs, mean and three sigma, no trim | at least -5, at most 5 | -3.2705 | deg | tt, 3sigma of 30 samples | -3.2705 | 2.885 | met on the schematic |
| Supply power while enabled, buffers included | at most 9 | 7.6965 | mW | tt code=0 | 6.6995 | 7.6965 | met on the schematic |
| Supply current while disabled | at most 2 | 0.45039 | uA | ff_hot | 0.45039 | 0.45039 | met on the schematic |
| Least output swing into 20 fF as a share of vdd, from 100 ns after enable | at least 60 | 66.683 | % | ss_cold code=3 | 66.683 | 101.91 | met on the schematic |
| Phase margin of the buffer self-bias loop, loaded by its next stage | at least 45 | 70.4 | deg | ss_hot | 70.4 | 77.49 | met on the schematic |
| Model frequency against the transistors at code 2 and vctrl = vdd/2 | at most 2 |  | % |  |  |  | not measured |
| Failures of the self-checking band-select testbench around the model | at most 0 |  |  |  |  |  | not measured |
| Unknown output bits after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack after routing, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack after routing, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and antenna violations after routing | at most 0 |  |  |  |  |  | not measured |
| I and Q tank amplitude imbalance, final values | at most 5 | 1.1637 | % | tt code=2 | 0.37871 | 1.1637 | met on the schematic (stretch) |
| Phase noise at 1 MHz offset, code 2, Leeson estimate from tank Q and .noise | at most -105 | -106.12 | dBc/Hz | ss_cold | -108.64 | -106.12 | met on the schematic (stretch) |
| Q lags I 100 ns after a Q-leading start | at least 85, at most 95 | 89.567 | deg | ff_hot code=3 vend=0 | 89.567 | 89.863 | met on the schematic |
| Q lags I 100 ns after a Q-leading re-enable, 20 ns off | at least 85, at most 95 | 89.567 | deg | ff_hot code=3 vend=0 | 89.567 | 89.863 | met on the schematic |
| Worst settling time of the bias nodes after enable, 2 ns running mean within 10% | at most 15 | 18.84 | ns | ss_cold code=0 | 8.14 | 18.84 | missed on the schematic |
| Lowest voltage on a bias node with an n+ junction, 0 to 200 ns | at least -0.2 | -0.10591 | V | tt code=3 | -0.10591 | 1.0143 | met on the schematic |
| Highest voltage above vdd on a bias node with a p+ junction, 0 to 200 ns | at most 0.2 | -0.12672 | V | ff_hot code=0 | -0.29566 | -0.12672 | met on the schematic |
| Time after enable from which frequency and amplitude stay within the settling bounds | at most 70 | 27.834 | ns | ss_cold code=0 vend=0.5 | 4.6369 | 27.834 | met on the schematic |
| Supply power while enabled at the ends of the control range, buffers included | at most 9 | 7.9746 | mW | tt code=0 vend=1 | 6.6283 | 7.9746 | met on the schematic |
| Lag of the current that tank I injects into core Q through coil A | at least 20, at most 45 | 43.204 | deg | ss_hot | 27.971 | 43.204 | met on the schematic |
| Lag of the current that tank Q injects into core I through coil B, inverted | at least 20, at most 45 | 43.142 | deg | ss_hot | 28.013 | 43.142 | met on the schematic |
