Buffer phase spread under mismatch at ss_hot
============================================

The mismatch run at ss_hot (code 3, vctrl = vdd/2, 30 fixed-seed samples of device and MIM mismatch, extracted qcore) gave a Q lag at the outputs of 82.4 to 101.5 degrees with a sigma of 4.0 degrees.
Six of the 30 samples fell outside 85 to 95 degrees, and the least output swing was 42.8% of vdd.
The tanks stayed in quadrature, because the lag between the tank I and tank Q differential crossings was 89.9 to 90.3 degrees in the worst samples.
In those samples the outputs swung only 0.65 to 0.97 V peak to peak, and the mean levels of the outputs differed by up to 0.24 V.
The earlier output stage (M4 10/0.35, M5 3/0.15) gave the same spread.

The output stage was DC coupled to x, so its input bias was the trip point of the first stage.
An offset between the trip points of the two stages was amplified by the output stage and moved the mean level of out.
At ss_hot the outputs do not reach the rails, so a shift of the mean level moves the differential crossings and becomes phase error.
In the PDK mismatch model the threshold sigma of M1, M2, M4 and M5 is about 7 to 8 mV each, so no single device dominates and wider nfets alone cannot remove the offset.

The output stage was therefore AC coupled from x through C2 and self-biased through R2 from out to its own gate node (g2), so each stage sits at its own trip point.
Because M5 no longer sees x, a small nfet (M10) holds out low while the buffer is disabled.
The attempts are listed in the table below (schematic buffer, extracted qcore, mismatch run at ss_hot with code 3).

====  ============================================  ==============  =====  =====  =======  =====
No.   Buffer change                                 Q lag (deg)     Sigma  Least  Swing    Power
                                                                    (deg)  swing  ss_cold  tt
                                                                           (%)    (%)      (mW)
====  ============================================  ==============  =====  =====  =======  =====
0     None                                          82.4 to 101.5   4.01   42.8   62.4     8.18
1     C2 10x10 um, R2 L = 9 (about 10k), M10        87.96 to 92.08  1.00   37.5   55.8
2     R2 L = 45 (about 50k), C2 12x12 or 20x20 um                                 58.9     8.20
                                                                                  59.5
3     M4 10/0.35, M5 5.5/0.15, C2 12x12 um,         88.37 to 92.03  0.87   45.4   64.3     8.22
      R2 L = 20 (about 20k)
3a    As 3, with M7 as pfet_01v8_hvt                87.87 to 91.90  0.88   45.1   63.6     8.22
====  ============================================  ==============  =====  =====  =======  =====

Attempt 1 removed the phase spread but cost about 7 points of swing at ss_cold, so it failed the 60% swing row.
At 10k, R2 loads out heavily, because out and g2 swing in antiphase.
Attempt 2 raised R2 and C2 and still missed the swing row.
A sweep of the output stage at ss_cold then showed that a stronger M5, and so a trip point below mid-rail, gives more swing than a centred stage (59.6% with M5 at 3.5/0.15 and 63.4% at 5.5/0.15, M4 10/0.35).
With C2 at 20x20 um and R2 at 50k, the bias of g2 recovered slowly from the enable step, and the first output edge came 50 ns after enable instead of 8 ns.
C2 and R2 were therefore cut back in attempt 3, which gives a first edge at 10 ns.

Attempt 3 raised the disabled current at ff_hot to 3.12 uA against the 2 uA row.
With g2 following out low, M4 is on while disabled, and the standard-Vt header M7 then leaks into M10.
An hvt header (3a) gives 0.55 uA, and the swing at ss_cold drops by 0.7 points to 63.6%.

With 3a every sample of the mismatch run lies within 85 to 95 degrees, and the least swing at ss_hot rises from 42.8% to 45.1%.
The nominal rows that the change could break were run on 3a and are listed in the table below (schematic buffer, extracted qcore).

====================================  ==========================  =============  =============
Row                                   Condition                   Before         3a
====================================  ==========================  =============  =============
buffer_swing (at least 60%)           ss_cold, code 3             62.4%          63.6%
buffer_swing (at least 60%)           ss_hot, code 3              74.3%          74.4%
power (at most 9 mW)                  tt, code 0, vend = 1        8.18 mW        8.22 mW
buffer_stability (at least 45 deg)    ss_hot, ss_cold             68.2, 68.7     76.5, 75.7
idle_current (at most 2 uA)           ff_hot                      0.67 uA        0.55 uA
sequence_start, sequence_reenable     ss_cold, code 3, vend = 0   89.82 deg      89.87 deg
prescaler_divide_min, _max (16)       ss_hot, ff_hot              16, 16         16, 16
quadrature (3 sigma within 5 deg)     tt, 30 samples              -3.35 to 2.93  -2.45 to 2.15
====================================  ==========================  =============  =============

The buffer_loop bench breaks only the first-stage loop at gin.
The output-stage loop through R2, broken at g2 in the same way, has a phase margin of 106 degrees at ss_hot and 108 degrees at ss_cold.
The input side of the buffer (C1, R1, M1, M2) is unchanged, and the final frequency at ss_hot (code 3) and at tt (code 0, vend = 1) moved by 0.4 MHz at most, so the tuning rows were not run again.
