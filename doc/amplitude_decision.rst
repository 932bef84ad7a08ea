Amplitude decision
==================

1. Design after the change
--------------------------

The core current now follows the tank amplitude instead of a fixed gm. A new leaf
cell, amploop (xschem/amploop.sch), sits beside pbias in qcore and adds current to
the replica through Mx, so both cores, which mirror the replica at 1:30, carry the
constant-gm floor plus what the loop asks for. The constant-gm reference keeps its
topology, and its source resistor Rs grows from L = 2 to L = 7, which makes it a floor
below what any corner needs.

The loop has five parts.

* Detector. Four nfet_01v8_lvt 2/0.5 gates are AC-coupled through 50 fF from ip, in,
  qp and qn and biased at tb0, and they share a tail with one 8/0.5 reference gate at
  tr. The tank side takes the tail current only near the peaks of the four phases, so
  the two sides balance at one amplitude. The tank's common mode does not enter, and
  each tank node sees about 8 fF.
* Target. A res_high_po divider holds tr 7.3% of vdd above tb0, so the target scales
  with vdd.
* Integrator. A PMOS mirror on the reference side drives vc, which carries 0.8 pF in
  series with 19 kohm (Rz) to vss. Rz gives the loop a zero, so the amplitude
  approaches its final value without undershoot after the full-current start.
* Output and hold. Mx (nfet_01v8 2/2, gate vc) adds current into vbias. Its source
  and the divider return through Men, and the tail is a fifth of the replica current,
  so en low stops the loop and vc stays on its capacitor. A weak 0.42/20 PMOS pulls vc
  back to vdd while en is low, so the first enable starts at full current. How long a
  gap keeps the loop's state has not been measured yet.
* Blanking. An RC of about 20 ns on en, emptied while en is low, keeps the tail off
  for about 15 ns after en rises, so the burst that pbias's enable kick causes does
  not pull vc down.

The table below gives the tank amplitude (the lesser of tanks I and Q, final) and the
supply power of the chosen circuit. The first three columns are the whole macro on the
schematic netlists (`signoff sim` of a scratch configuration that runs the startup
deck and prints the final amplitude); the last two are scratch runs of the extracted
core with the amplitude loop's netlist added, before the blanking (option 7 of
section 3), at vctrl = vdd - 0.2 V. The blanking moves no final figure.

=========  ====  ======  =============  ==========  ===========  =============  ==========
Corner     Code  vctrl   Amplitude (V)  Power (mW)  Settle (ns)  Amplitude (V)  Power (mW)
                         schematic      schematic   schematic    extracted      extracted
=========  ====  ======  =============  ==========  ===========  =============  ==========
tt         0     low     0.438          5.98        27.9
tt         0     high    0.439          6.11        5.8
tt         3     low     0.436          6.46        21.1
tt         3     high    0.438          6.38        18.1
ss_cold    0     low     0.400          4.57        24.7
ss_cold    0     high    0.400          4.56        8.3          0.399          4.79
ss_cold    3     low     0.398          5.22        11.6
ss_cold    3     high    0.400          5.10        10.5         0.397          5.37
ss_hot     0     low     0.429          5.24        11.8
ss_hot     0     high    0.429          5.26        11.6
ss_hot     3     low     0.425          6.01        15.6
ss_hot     3     high    0.427          5.91        14.6
ff_hot     0     low     0.498          8.11        19.0
ff_hot     0     high    0.499          8.31        4.2          0.494          8.47
ff_hot     3     low     0.491          8.50        22.9
ff_hot     3     high    0.493          8.47        14.0         0.491          8.85
=========  ====  ======  =============  ==========  ===========  =============  ==========

2. Measurements
---------------

In a scratch copy of the extracted core, pbias was replaced by an ideal current into
a copy of the replica, copied onto vbias while en is high, and the startup deck was
run at the locked corners (`signoff sim` with the current as a parameter). The replica
current sets the core current at 1:30. The table below gives the final tank
amplitude and the supply power.

=========  ====  ======  ========  ==============  ===========
Corner     Code  vctrl   Current   Amplitude (V)   Power (mW)
=========  ====  ======  ========  ==============  ===========
ss_cold    0     low     25 uA     0.04 (no start  2.75
                                   by 200 ns)
ss_cold    0     low     40 uA     0.426           5.04
ss_cold    0     high    40 uA     0.464           5.28
ss_cold    0     low     60 uA     0.766           8.01
ss_cold    3     low     40 uA     0.270           4.42
ss_cold    3     high    40 uA     0.302           4.54
ss_cold    3     low     60 uA     0.535           6.78
ss_cold    3     high    60 uA     0.595           7.10
ff_hot     0     low     30 uA     0.312           7.27
ff_hot     0     high    30 uA     0.327           7.40
ff_hot     0     low     45 uA     0.605           9.26
ff_hot     0     high    45 uA     0.632           9.56
ff_hot     3     low     30 uA     0.202           7.14
ff_hot     3     high    30 uA     0.228           7.18
ff_hot     3     low     45 uA     0.455           8.64
ff_hot     3     high    45 uA     0.497           8.83
=========  ====  ======  ========  ==============  ===========

Interpolated, the replica needs 46 uA at ss_cold, code 3, vctrl low for 0.35 V, where
the constant-gm reference gives 37.9 uA. At ff_hot, code 3 needs 38.8 uA for 0.35 V,
while code 0 passes 9 mW above 41.1 uA, and the constant-gm reference gives 71.4 uA
(operating point of pbias alone). The amplitude is roughly linear in the current above
about 15 uA at ss_cold, code 0, and below 25 uA that code does not start within
200 ns.

No fixed current therefore serves every row. At ff_hot the window is 38.8 to 41.1 uA
and depends on the code, and ss_cold needs more than that whole window. A reference
would have to give 1.2 times the constant-gm current at ss_cold and 0.55 times at
ff_hot, whereas the constant-gm current goes the other way (0.74 and 1.39 times its
tt value of 51.2 uA).

3. Options tried
----------------

Runs 1 and 2 are operating points of the reference alone with the kit's corner models.
Runs 3 to 7 are the startup deck on the extracted core with the loop's devices added
to a scratch copy (Rs set as given), at vctrl = vdd - 0.2 V unless marked low. Runs 8
and 9 are the schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Change
     - Result
   * - 1
     - threshold-referenced reference: nfet_01v8 40/1 over res_high_po L = 30, lvt
       follower and lvt PMOS mirror, output mirror into the replica
     - replica current 40.3 uA at tt, 25.5 at ss_cold, 31.2 at ss_hot, 57.6 at
       ff_hot; the mirror leaves saturation at 1.5 V, and the current follows process
       in the same sense as the constant-gm reference
   * - 2
     - a constant current of any size (ideal, section 2)
     - ss_cold needs 46 uA, ff_hot allows 38.8 to 41.1 uA, so none serves
   * - 3
     - amplitude loop with the target from the tank common mode (tr a share of
       vdd - cm above cm), detector tail from the constant-gm mirror, Rs L = 3
     - ss_cold 0.466 and 0.469 V at code 0, 0.451 and 0.457 V at code 3 (vctrl low
       and high), 5.3 to 6.0 mW; ff_hot code 0 0.665 and 0.690 V, 9.86 and 10.20 mW,
       because the constant-gm floor exceeds what code 0 needs and the target grows
       with vdd - cm by 1.3 times from ss_cold to ff_hot
   * - 4
     - 3 with the tail from a fifth of the replica current, Rs L = 4
     - ss_cold code 3 (vctrl low) 0.427 V, 5.81 mW; ff_hot code 0 0.593 V, 9.24 mW
   * - 5
     - detector gates AC-coupled and biased from a vdd divider, target 8.3% of vdd,
       Rs L = 4
     - ss_cold 0.442 V (code 0) and 0.439 V (code 3); ff_hot 0.575 V, 9.11 mW
       (code 0) and 0.545 V, 9.31 mW (code 3); at ss_cold code 0 the amplitude
       undershoots to 0.355 V at 70 ns and settle_ns is 89 ns
   * - 6
     - 5 with Rz = 19 kohm in series with the integrator, target 7.3% of vdd
     - ss_cold 0.404 and 0.401 V, settle_ns 9.5 and 11.2 ns; ff_hot code 0 still
       0.574 V, 9.10 mW with vc at 0.39 V (Mx off, the floor), code 3 0.502 V,
       8.95 mW
   * - 7
     - 6 with Rs L = 7
     - ss_cold 0.399 and 0.397 V, 4.79 and 5.37 mW; ff_hot 0.494 and 0.491 V, 8.47
       and 8.85 mW (codes 0 and 3); on the schematic, en low for 20 ns at 130 ns
       (en_pulse deck, code 0) settles 89.5 ns after the re-enable at ss_cold and
       3.2 ns at ff_hot, because the enable kick drives the amplitude to 1.06 V and
       the loop then cuts the current to its floor
   * - 8
     - 7 with pbias's enable kick off (schematic, scratch)
     - re-enable at ss_cold 45.6 ns, but the first start at ss_hot, code 3, slows
       from 15.7 to 62.1 ns
   * - 9
     - 7 with the detector blanked for about 15 ns (RC L = 90) or 30 ns (L = 180)
       after en rises (schematic; 15 ns chosen)
     - re-enable at ss_cold 49.9 and 52.9 ns; first start at ss_hot, code 3,
       15.6 ns, and final amplitude and power unchanged

A digital amplitude code searched by bandsel was not built, since the loop met the
amplitude and power budgets and the code would make every row's bench search for its own setting.

4. Decision
-----------

The amplitude loop (option 9) was chosen. Section 2 shows that the current a row needs
depends on the code as well as on the corner, so no reference, however its current
moves with process, can meet the amplitude at ss_cold and the power at ff_hot at once.
The loop measures what the rows ask for. On the schematic the final amplitude stays
within 0.398 to 0.499 V over the four locked corners, both codes and both ends of the
control range, against 0.35 V, and the power is 8.50 mW at most (ff_hot, code 3)
against 9 mW. The spread that remains (1.25 times from ss_cold to ff_hot) comes from
the supply (1.13 times) and from the detector's own corner dependence.

The loop starts at full current, since vc sits at vdd while en is low, and every
settle_ns on the schematic is 27.9 ns or less (tt, code 0, vctrl low), against 70 ns.
The blanking lengthened the slowest from 15.9 ns, since the tanks run at full
current 15 ns longer and their frequency moves with the amplitude. After the start
the loop takes 70 to 100 ns to bring the amplitude down to its target, from above,
so the settling rows, which ask for 90% of the final amplitude, are not held back.

The phase margin is read from the overshoot of the tank amplitude after a step of
about 8% in the target at 250 ns (benches/amp_loop.sp, measure.amp_loop), with the
whole macro around the loop. The table below gives it on the schematic at vctrl =
vdd - 0.2 V, for the chosen circuit at code 0 and for option 7 at both codes.

=========  ====  ================  =============  ===============  ===============
Corner     Code  Amplitude (V)     Overshoot (%)  Phase margin     Phase margin,
                 before and after                 (deg)            option 7 (deg)
=========  ====  ================  =============  ===============  ===============
tt         0     0.438, 0.471      0.09           73.9             70.8
tt         3                                                       74.0
ss_cold    0     0.397, 0.433      0.49           72.2             68.0
ss_cold    3                                                       73.1
ss_hot     0     0.426, 0.463      0.18           73.4             73.4
ss_hot     3                                                       73.0
ff_hot     0     0.497, 0.525      0.30           72.9             73.0
ff_hot     3                                                       74.0
=========  ====  ================  =============  ===============  ===============

The last column is the same bench on option 7, before the blanking, whose switch in
series with the tail lowers the tail current a little and with it the loop gain.

The margin follows from the overshoot as for an integrator with one pole, which is
an estimate, since the envelope adds a faint ripple of about 20 ns period after the
step that has died out by 80 ns. The amplitude rises to its new value within about
20 ns, so the closed loop is about as fast as the envelope itself (1/(2 pi 5 ns)),
not well below it as planned. No corner shows squegging, and the project row
amp_loop_stability reads code 0 at vctrl = vdd - 0.2 V, where option 7 had its lowest
margins.

Held for 1 us (long_run deck, code 0, vctrl high, schematic), the amplitude stays
within 0.3% of its final value from 200 ns on at ss_cold and ff_hot, and settle_ns,
counted from 800 ns, reads -791.7 and -796.2 ns, so the loop does not squeg. The
disabled current at ff_hot is 0.55 uA (disabled deck, schematic), since the loop's
divider, tail and Mx return through Men and its blanking gates are static CMOS.

The start-up loop gain (`make loop-gain` at code 3, vctrl 0.2 V, schematic cells, with
amploop at its full-current state) is given below. It was 1.22 to 1.25 with the
constant-gm bias and is now 1.63 at ss_cold, but ss_hot reads 1.48 against the 1.5 budget,
which stays open with its figure. A wider Mx would raise the full current at ss_hot
and was not tried.

=========  ==========  ============  =========  ==============
Corner     Loop gain   Core current  PMOS gm    Growth tau
                       (mA)          (mS)       (ns)
=========  ==========  ============  =========  ==============
ss_cold    1.63        1.74          12.1       1.70
ss_hot     1.48        1.81          10.9       2.21
=========  ==========  ============  =========  ==============

Three points remain open. After 20 ns off, the enable kick still drives the amplitude
well above its target, and the re-enable at code 0 settles in 49.9 ns at ss_cold and
58.8 ns at ss_hot (3.2 ns at ff_hot), against 24.7 ns for the first start at ss_cold
(failure note "Amplitude loop thrown off by the enable kick at a re-enable"). And the first enable now moves vbias for 70 to
100 ns while the loop comes down from full current, so the bias_settle row, which
asks every bias node to settle within 15 ns, will read the loop's settling on the
drawn core. Both need a decision on what the kick and that row should cover once the
loop holds the state. The third is the start-up loop gain at ss_hot above.

The tt power budget of 8.3 mW is now met with room (6.46 mW at most on the
schematic), because tt runs at 0.44 V. The constant-gm bias gave 0.52 V at tt,
code 2, on the extracted core.

5. On the extracted core
------------------------

The loop is drawn neither in qcore's layout nor in its extraction yet, so the
sign-off rows still run the constant-gm bias on the extracted core. The last two
columns of the table in section 1 are scratch runs of the extracted core with the
loop's netlist added unwired, and they read within 1.5% of the schematic in
amplitude, since the target does not depend on the frequency or on the tank's load.
The drawn core's wiring lowers the band by about 4%, which eases the buffers (the
least swing at ss_cold, code 0, vctrl high, is 68.3% there against 57.1% on the
schematic, where the buffers run at 2.9 GHz), and raises the power at ff_hot by 0.2
to 0.4 mW, which leaves 0.15 mW of margin at code 3.

The drawn loop adds wiring of its own. Each detector gate sees its 50 fF coupling
capacitor against about 10 fF of gate, so every 10 fF of wiring on gi1, gi2, gq1 or
gq2 lowers the swing that reaches the detector by about 14% and raises the amplitude
by as much. These four nodes must therefore be short and equal, or Rt2 retrimmed on
the extracted loop. Wiring on vc, tr and tb0 only adds to capacitors of 0.2 pF or
more.
