Start-up decision
=================

1. Design after the change
--------------------------

The macro now settles within 25 ns of enable at every locked corner, codes 0 and 3 and
both ends of the control range, against the 100 ns of the specification and the 70 ns
of the settle_time row. At vctrl = vdd/2, which the row reads since the core was drawn,
it settles in up to 29.5 ns on the schematic (`make schematic`) and 27.8 ns on the
extracted core (sign-off run), both at ss_cold, code 0. Four changes made this possible.

* An enable kick in pbias. An RC delay (res_high_po L = 10 with a 12 x 12 MIM) and an
  inverter hold two series nfets (Mk1, Mk2) on for about 3 ns after en rises, which
  pulls vbias down from its disabled level near vdd - |Vt|. The diode-connected
  replica then restores vbias from below within a few ns. The weak starter (0.42/4)
  is kept, so the reference still leaves its zero-current state without an edge.
* A faster reference. pbias runs at about twice its former current (replica 5/0.2,
  mirror side 24/0.2 with 2.2 kohm, NMOS mirror 8/1) and vbias carries 1 pF to vdd.
  The PMOS gate resistors are 4.6 kohm (L = 4) instead of 11 kohm, so each gate
  follows the kick within 5 ns.
* Stiffer tuning bias. The varactor gate resistors are 2.4 kohm (L = 2), and the
  array bias resistors are L = 5 and L = 2.5 from a stronger driver (8/0.5). While a
  bit is on, a 16/0.15 clamp gated by the bit pin holds each switch node at vss, so
  the fall of the tank common mode at enable no longer forward-biases the switch
  junctions.
* A stronger buffer output. The output PMOS is 10/0.35 (was 7/0.35) and the first-stage
  PMOS 9/0.35 (was 8/0.35), because the header in series with the output PMOS had left
  the output duty cycle at 27 to 35% at ss_cold, which cost swing.

The PMOS coupling capacitor stayed at 10 x 10 (0.2 pF) on the schematic; section 5 gives
the sizes that the drawn core needed.

2. Measurements of the first circuit
------------------------------------

The enable transient and the growth of the oscillation were measured apart. The table
below gives the growth time constant of tank I's envelope from a 100 uV seed with en
held high (enabled operating point, code 3, vctrl 0.2 V), and the bias of core I at
that operating point. Runs are scratch copies of the start-up deck on the schematic
netlists with the kit's models at the locked corners.

=========  ===============  ==============  ==============  ============  ==========
Corner     Growth tau (ns)  PMOS gm (mS)    NMOS gm (mS)    Core current  vbias (V)
=========  ===============  ==============  ==============  ============  ==========
tt         2.4              10.2            20.4            1.23 mA       0.514
ss_cold    6.9              8.5             16.2            0.87 mA       0.376
ss_hot     10.7             8.1             15.5            1.03 mA       0.493
=========  ===============  ==============  ==============  ============  ==========

From the enable edge instead, code 3 at ss_hot did not start within 200 ns, because
vbias and the PMOS gates took 35 to 45 ns to leave their disabled level and the
reference then crept in over a further 40 ns. At tt the same nodes took 11 to 17 ns,
the varactor gates 22 to 30 ns and the array switch nodes 25 to 33 ns, with dips to
-0.7 V on the switch nodes of bits that are on. The device gm falls by 20 to 25% from
tt to the slow corners, but the bias settling of the reference, not the gm, held the
slow corners back.

3. Options tried
----------------

Each attempt below changed the netlists of a copy and ran the start-up deck at the
four locked corners. Power is at tt, code 0, vctrl = vdd - 0.2 V, the highest; start
is the time from which the frequency holds within 1% and the amplitude at 90% of
final; swing is the least buffer swing at ss_cold, code 3.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Change
     - Result
   * - 1
     - PMOS gate resistor 11 kohm to 1.6 kohm
     - no change of growth at ss_hot (tau 11 ns), so the gate resistor is not the limit
   * - 2
     - coupling capacitor 10 x 10 to 20 x 20
     - growth tau at ss_hot 3.4 ns, at tt 1.4 ns
   * - 3
     - reference resistor L = 4 to 3
     - growth tau at ss_hot 4.6 ns
   * - 4
     - 2 with the 1.6 kohm gate resistor, from the enable edge
     - tt starts within 10 ns, ss_hot does not grow for 100 ns because vbias settles in 50 to 70 ns
   * - 5
     - a sensing starter in place of the weak one, stiffer varactor and array bias, array clamps
     - tt squegs (amplitude 0.93 V, then 0.02 V, then back), because vbias rectifies the gate swing; the slow corners lose bias current and do not start
   * - 6
     - 5 with 2 pF on vbias and more reference current
     - vbias converges in 50 to 135 ns, no corner starts within 200 ns
   * - 7
     - enable kick, weak starter kept, 1 pF on vbias
     - every corner settles within 10 to 23 ns; the array driver latched at ss_cold code 0, because the clamp gated by g and the bias resistor held the driver low
   * - 8
     - clamps to the driver output instead of vss
     - no latch, but the switch nodes dip to -0.44 to -0.57 V through the driver
   * - 9
     - clamps 16/0.15 gated by the bit pin, reference at twice the current
     - dips -0.19 V or less; code 3 at ss_hot settles in 137 ns, because vbias rose by 45 mV
   * - 10
     - coupling 20 x 20 with the reference restored (replica 4.5/0.2)
     - power 12.7 mW, start 59 ns at ss_hot
   * - 11
     - coupling 14 x 14 and 16 x 16, replica 5/0.2
     - power 10.7 and 11.6 mW, start 36 and 47 ns at ss_hot, swing 77 and 85%
   * - 12
     - coupling 10 x 10 and 12 x 12, replica 5/0.2
     - power 8.1 and 9.4 mW, start 23 and 28 ns, swing 58.6 and 68.5%
   * - 13
     - coupling 12 x 12 and 10 x 10, replica 4.5/0.2
     - power 10.5 and 9.2 mW, start 25 and 21 ns, swing 83 and 72%
   * - 14
     - coupling 10 x 10, varactor resistor L = 3
     - power 8.2 mW, start 23 ns, swing 59.0%
   * - 15
     - coupling 11 x 11, replica 5/0.2
     - power 8.77 mW, start 25 ns, swing 62.2% (vctrl high) and 63.8% (vctrl low), output duty cycle 27 to 35% at ss_cold
   * - 16
     - 15 with the buffer output PMOS 9/0.35
     - power 8.91 mW, swing 68.8%, duty cycle 37 to 41%
   * - 17
     - coupling 10 x 10 with the buffer output PMOS 9/0.35 and 10/0.35
     - power 8.26 and 8.31 mW, swing 62.9 and 64.3%
   * - 18
     - coupling 10.5 x 10.5 with the output PMOS 10/0.35
     - power 8.64 mW, swing 67.7%
   * - 19
     - coupling 10 x 10, first-stage PMOS 9/0.35, output PMOS 9/0.35
     - power 8.28 mW, swing 63.9%
   * - 20
     - coupling 10 x 10, first-stage PMOS 9/0.35, output PMOS 10/0.35 (chosen)
     - power 8.34 mW, start 22 ns, swing 66.1%

4. Decision
-----------

The enable kick with the faster reference was chosen, because the bias settling, not
the device gm, held the slow corners back. Growth from the seed with en held high
then has a time constant of 2.0 ns at tt, 5.1 ns at ss_cold, 5.7 ns at ss_hot and
1.3 ns at ff_hot (coupling 10 x 10, scratch runs as in section 2).

The coupling capacitor sets the balance between tt power and the buffer swing at
ss_cold. More coupling raises the class-C current of the PMOS at tt much faster than
it raises the slow corners' swing, so the coupling stays at 10 x 10 and the swing was
bought in the buffer, where the output stage had been starved by its header. The
chosen sizes give 8.37 mW at tt (code 0, vctrl = vdd - 0.2 V) and 67.3% least swing
at ss_cold (startup bench, schematic). The power budget of 8.3 mW is missed by
0.07 mW and stays open with its figure, because every step that recovered it cost
more swing than the 65% budget leaves. An amplitude-regulated bias would start at full
current and trim the class-C current at tt, but it adds a feedback loop and was not
built in this step.

The bias nodes settle within 15 to 19 ns rather than the 15 ns budget. The slowest are
the array switch nodes of an off MSB at ss_cold and the varactor gates, which recover
through their bias resistors from the 1 V fall of the tank common mode. Stiffer
resistors load the tank further and cost swing at ss_cold, so the budget stays open
with its figure.

5. On the extracted core
------------------------

The drawn core's wiring moved two figures that the schematic had met: the band
dropped by about 3.8% (highest frequency 2.547 GHz at ss_hot) and the least buffer
swing at ss_cold fell to 56.1%, mostly through about 31 fF of wiring on each PMOS gate
(failure note "Band and swing lost to the drawn core's wiring"). The tank trim was
cut from 11.5 x 11.5 to 10.1 x 10.1 and the PMOS gate coupling raised from 10 x 10 to
11 x 11. The table gives the first and the final sign-off runs on the extracted core
(`signoff run signoff/qvco.toml`) and the final sizes on the schematic (`make
schematic`).

=============================================  ============  ============  ============
Figure                                         Extracted,    Extracted,    Schematic,
                                               first sizes   final sizes   final sizes
=============================================  ============  ============  ============
Highest frequency at ss_hot (GHz)              2.547         2.683         2.939
Lowest frequency at ff_hot (GHz)               2.249         2.320         2.438
Least buffer swing, ss_cold code 3 (%)         56.1          66.7          77.1
tt power, code 0, vctrl = vdd - 0.2 V (mW)     7.26          7.97          9.28
Settle time, ss_hot code 3, vctrl 0.2 V (ns)   21.1          20.0          20.0
Worst bias-node settling, ss_cold code 0 (ns)  18.5          18.8          not run
=============================================  ============  ============  ============

On the extracted core, which is the macro, the tt power budget of 8.3 mW is met
(7.97 mW at the worst code and vctrl end), and the bias nodes still settle in 18.8 ns
against the 15 ns budget, which stays open with its figure; the slowest nodes at
ss_cold, code 0, are the off MSB's switch nodes (18.8 ns), the PMOS gates (18.4 ns)
and the varactor gates (16.2 ns). The schematic with the
final sizes lacks the wiring that they were chosen for, so it misses the bottom of
the band at ff_hot and the 9 mW limit at tt; it is not the sign-off view.
6. Start-up loop gain
---------------------

`make loop-gain` builds core I alone on coil A's primary, with coil B's secondaries in
its source leads, its varactor, array, bias, buffers and the largest wiring terms of
the drawn core's tank, at code 3 and vctrl 0.2 V on the schematic cells. It gives the
ratio of the pair's negative conductance to the loaded tank's conductance and the
growth time constant of the envelope with en held high.

=========  =========  ===============  ===========  ===========  ============
Corner     Loop gain  Growth tau (ns)  PMOS gm      NMOS gm      Core current
=========  =========  ===============  ===========  ===========  ============
tt         1.52       2.1              10.3 mS      20.9 mS      1.28 mA
ss_cold    1.25       4.6              8.6 mS       16.7 mS      0.91 mA
ss_hot     1.22       5.1              8.5 mS       16.7 mS      1.13 mA
ff_hot     1.74       1.4              11.7 mS      24.4 mS      1.82 mA
=========  =========  ===============  ===========  ===========  ============

The budget of 1.5 at every locked corner is missed at ss_cold and ss_hot. The
device gm falls by about 18% from tt to the slow corners while the loaded tank's
conductance rises by about 8% (3.16 and 3.21 mS against 2.94 mS), and the PMOS gate
receives a third of the tank swing at every corner. Attempts 2, 3 and 10 to 13 of
section 3 raised the slow corners' growth through more coupling or reference
current, and each cost more tt power than the 8.3 mW budget leaves: a loop gain of
1.5 at ss_hot needs about a quarter more gm. The budget stays open with its figure;
the settling it protects is met with 27.8 ns worst (ss_cold, code 0, vctrl =
vdd/2) against the 70 ns of the
settle_time row and the 100 ns of the specification (sign-off run, extracted core).
