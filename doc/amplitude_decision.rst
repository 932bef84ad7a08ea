Amplitude decision
==================

1. Design after the change
--------------------------

The core current follows the tank amplitude instead of a fixed gm. A leaf cell,
amploop (xschem/amploop.sch), stands above pbias in qcore and adds current to the
replica through Mx, so both cores, which mirror the replica at 1:30, carry the
constant-gm floor plus what the loop asks for. The constant-gm reference keeps its
topology, and its source resistor Rs is L = 7 (L = 2 before), which makes it a floor
below what any corner needs.

The loop has five parts.

* Detector. Four nfet_01v8_lvt 0.42/1 gates are AC-coupled through 200 fF (10 x 10
  MIM) from ip, in, qp and qn and biased at tb0, and they share a tail with one 1.68/1
  reference gate at tr. The tank side takes the tail current only near the peaks of
  the four phases, so the two sides balance at one amplitude. The tank's common mode
  does not enter. The gates run in strong inversion, which keeps the loop's gain low
  without cutting the tail current that sets its slew, and each 10 fF of wiring on a
  gate moves the amplitude by about 4%.
* Target. A res_high_po divider (Rt1 L = 46, Rt2 L = 3.7, Rt3 L = 36) holds tr about
  4% of vdd above tb0, so the target scales with vdd. Rt2 is trimmed on the extracted
  core.
* Integrator. A PMOS mirror on the reference side drives vc, which carries 0.4 pF
  (14 x 14) in series with about 19 kohm (Rz, L = 17) to vdd. Rz gives the loop a zero,
  so the amplitude approaches its final value without undershoot after the
  full-current start, and returning it to vdd keeps vc high while the supply rises.
* Output and hold. Mx (nfet_01v8 2/2, gate vc) adds current into vbias. Its source
  and the divider return through Men, and the tail is a fifth of the replica current,
  so en low stops the loop and vc stays on its capacitor. A weak 0.42/20 PMOS (Mh)
  pulls vc slowly back to vdd while en is low, so the first enable starts at full
  current and a short gap keeps most of the loop's state.
* Blanking. An RC of about 20 ns on en, emptied while en is low, keeps the tail off
  for about 15 ns after en rises, so the burst that pbias's enable kick causes does
  not pull vc down.

The table below gives the tank amplitude (differential peak, final, the lesser of
tanks I and Q), the supply power and settle_ns of the drawn core, from the startup
runs of the sign-off run of the macro on the extracted core (`signoff run
signoff/qvco.toml`, 10 ps steps), vctrl 0.2 V (low), vdd/2 (mid) and vdd - 0.2 V
(high).

=========  ====  ======  =============  ==========  ===========
Corner     Code  vctrl   Amplitude (V)  Power (mW)  Settle (ns)
=========  ====  ======  =============  ==========  ===========
tt         0     low     0.401          6.03        39.8
tt         0     mid     0.403          6.02        53.6
tt         0     high    0.401          6.05        24.9
tt         3     low     0.402          6.60        29.1
tt         3     mid     0.403          6.56        39.4
tt         3     high    0.402          6.46        29.5
ss_cold    0     low     0.376          4.70        32.1
ss_cold    0     mid     0.379          4.67        57.1
ss_cold    0     high    0.376          4.63        10.4
ss_cold    3     low     0.381          5.43        12.4
ss_cold    3     mid     0.382          5.37        29.2
ss_cold    3     high    0.380          5.26        11.7
ss_hot     0     low     0.404          5.40        13.7
ss_hot     0     mid     0.406          5.38        35.8
ss_hot     0     high    0.403          5.34        13.0
ss_hot     3     low     0.395          6.18        17.6
ss_hot     3     mid     0.397          6.14        20.8
ss_hot     3     high    0.399          6.04        16.5
ff_hot     0     low     0.433          8.04        36.7
ff_hot     0     mid     0.434          8.03        45.4
ff_hot     0     high    0.434          8.09        13.8
ff_hot     3     low     0.432          8.57        32.0
ff_hot     3     mid     0.433          8.54        37.5
ff_hot     3     high    0.433          8.46        28.8
=========  ====  ======  =============  ==========  ===========

The amplitude stays within 0.376 to 0.434 V against 0.35 V, and the power is 8.57 mW
at most against 9 mW; with the constant-gm bias alone the same runs read 0.207 to
0.855 V and 3.9 to 12.1 mW (the same benches with 5 ps steps).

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
   * - 10
     - 9 drawn in qcore, detector gates as in 9 (2/0.5, coupled through 50 fF),
       tail cut to a twentieth of the replica current to slow the loop
     - the drawn gate wiring (10.4 to 12.5 fF a gate) raised the amplitude by 14 to
       19% a 10 fF (failure note "Amplitude target moved by the detector gates'
       wiring"); with the smaller tail the amplitude was still falling at 200 ns,
       and ff_hot, code 3, vctrl high read 9.54 mW (failure note "Amplitude loop
       too slow to leave its full-current start")
   * - 11
     - 9 with 200 fF coupling (10 x 10), tank gates 0.42/1 and reference 1.68/1 in
       strong inversion, tail back at a fifth, Rt2 L = 3.3 (extracted core)
     - the limit cycle that 9 showed at ff_cold_caphigh on the schematic (failure
       note "Amplitude loop cycling at a fast, high-capacitance crossing") is gone:
       0.369 V and 7.30 mW over 1 us there; but vc slews down from full current
       over about 150 ns, so settle_time_mid read 74.0 ns at tt, code 0, and at
       ss_hot the amp_loop bench gave no value (sign-off run of the macro)
   * - 12
     - 11 with the integrator halved to 14 x 14 (about 0.4 pF) and Rt2 L = 3.7
       (extracted core)
     - descent ends 80 to 100 ns after enable; the amplitude, power and settling
       rows met (section 1); failure note "Amplitude loop too slow to come down
       from its full-current start"


A digital amplitude code searched by bandsel was not built, since the loop met the
amplitude and power budgets and the code would make every row's bench search for its
own setting.

4. Decision
-----------

The amplitude loop (option 12) was chosen. Section 2 shows that the current a row
needs depends on the code as well as on the corner, so no reference, however its
current moves with process, can meet the amplitude at ss_cold and the power at ff_hot
at once. The loop measures what the rows ask for. The spread that remains (1.16 times
from ss_cold to ff_hot) comes from the supply (1.13 times) and from the detector's own
corner dependence.

The loop starts at full current, since vc sits at vdd while en is low. The tanks
therefore start as fast as before, and the loop then slews vc down at the detector's
tail current into its 0.4 pF, so the amplitude comes down to its target from above in
80 to 100 ns and is within 1% of its final value 130 to 160 ns after enable. The
frequency follows the amplitude down by up to 2% (tt, code 0, vctrl mid, 30 ns after
enable), which sets settle_ns; the slowest is 57.1 ns (ss_cold, code 0, vctrl mid)
against 70 ns, and the frequency error at 100 ns is 0.08% at most.

The phase margin is read from the overshoot of the tank amplitude after a target step
of about 15% at 250 ns (benches/amp_loop.sp, measure.amp_loop), with the whole macro
around the loop, at code 0, vctrl = vdd - 0.2 V (project row amp_loop_stability, in
the same sign-off run).

=========  ================  =============  ============
Corner     Amplitude (V)     Overshoot (%)  Phase margin
           before and after                 (deg)
=========  ================  =============  ============
tt         0.404, 0.464      0.74           71.5
ss_cold    0.379, 0.446      0.11           73.8
ss_hot     0.408, 0.484      0.37           72.6
ff_hot     0.434, 0.488      0.17           73.4
=========  ================  =============  ============

The margin follows from the overshoot as for an integrator with one pole, which is an
estimate. Held for 1 us (long_run deck on the extracted core, code 0,
vctrl = vdd - 0.2 V, `signoff sim` of benches/review.toml with the crossing
corners), the peak of tank I stays within 0.1% of its last value from 300 ns to the
end at ff_cold_caphigh (ff, 1.7 V, 0 C, resistors and capacitors high), where option
9 cycled, and at tt. settle_ns counted from 800 ns reads -775.0 and -775.1 ns there,
with final amplitudes of 0.393 V (7.46 mW) and 0.405 V (6.08 mW), so the loop does
not squeg.

The start-up loop gain (`make loop-gain` at code 3, vctrl 0.2 V, schematic cells, with
amploop at its full-current state) reads 1.89 at tt, 1.62 at ss_cold, 1.47 at ss_hot
and 2.02 at ff_hot. It was 1.22 to 1.25 at the slow corners with the constant-gm bias;
ss_hot still reads below the 1.5 budget, which stays open with its figure. A wider Mx
would raise the full current at ss_hot, and with it the descent that every start must
make, and was not tried.

Two points remain open. After 20 ns off, the enable kick still drives the amplitude
above its target, and the re-enable takes longer than the first start (failure note
"Amplitude loop thrown off by the enable kick at a re-enable", and the review in the
Design review, section 6). And the first enable moves vbias while the loop comes down
from full current, so the bias_settle row, which asks every bias node to settle within
15 ns, reads the loop's descent; it stays open with its figure.

5. On the extracted core
------------------------

The loop is drawn in qcore (layout/amploop.tcl), above pbias and centred between the
cores, with the four detector taps equal on both halves. The drawn gates carry 10.4
to 12.5 fF of wiring each, against 200 fF of coupling, and Rt2 was trimmed on the
extracted core, so the figures of section 1 are the drawn loop's. Options 1 to 9 and
the tables of section 2 came from scratch runs on the schematic or on an extracted
core with the loop's netlist added, before the loop was drawn; options 10 to 12 are
the drawn loop.

6. Re-enable
------------

The loop as drawn does not settle every enable within 100 ns. The reenable bench
(benches/reenable.sp) runs one burst pattern a corner and code, en high 400 ns, low
300, high 200, low 100, high 40, low 100 and high 200 ns, and gives the time after each
rising edge from which tank I's frequency stays within 1% and both tanks' amplitude
within 10% of the values at 380 to 400 ns. The table below is the drawn core's, from
`signoff sim signoff/qvco.toml reenable` on the extracted core, vctrl = vdd/2; the
amplitude 100 ns after each edge is given as a share of final.

=========  ====  =========  ===========  ===========  =====================
Corner     Code  First (ns)  After 300 ns  After the    Amplitude at 100 ns
                             off (ns)      40 ns burst  (%, the three edges)
                                           (ns)
=========  ====  =========  ===========  ===========  =====================
tt         0     81.2       133.8        144.0        102.0, 78.8, 68.0
tt         3     83.2       130.0        139.7        102.8, 81.9, 73.2
ss_cold    0     105.8      158.5        158.0        112.8, 73.8, 69.4
ss_cold    3     106.5      160.9        165.2        112.2, 79.0, 73.3
ss_hot     0     99.6       131.9        156.6        109.7, 86.6, 77.0
ss_hot     3     68.5       109.7        159.3        99.7, 89.6, 80.8
ff_hot     0     94.4       58.4         109.0        107.0, 94.8, 88.4
ff_hot     3     90.0       51.1         112.5        105.5, 94.1, 86.6
=========  ====  =========  ===========  ===========  =====================

Four causes were found in these runs and in the candidates below. While en is low,
Mh pulls vc towards vdd, and the target divider, whose return opens, floats up to vdd
and takes about 100 ns to rebuild after the edge, during which the detector reads a
false amplitude error. The enable kick fires at every edge and drives the tanks to
2.2 to 3.0 times the target. And the tanks' fall from their disabled common mode at
the edge excites them to 1.5 to 2.3 times the target whatever the bias, so the
detector must be blanked until that has decayed (about 20 to 30 ns). The loop then
pulls vc below its operating point, the amplitude dips to as little as 51% of final and
recovers with the loop's time constant of about 70 ns.

The candidates were built as edits of the extracted core's netlist (devices added to
a scratch copy, not drawn) and run on the reenable deck with ngspice, one run a
corner and code, read by measure.reenable. Each row gives the worst of the runs made.

.. list-table::
   :header-rows: 1
   :widths: 4 44 52

   * - No.
     - Change from option 12
     - Result
   * - 13
     - vc behind a transmission gate that closes after the blanking, Mh removed and a
       0.42/4 PMOS leaker to vdd in its place; vbias split from the reference by a
       transmission gate, Cd on the cores' side; kick from the starter alone (Rk to
       vdd); blanking L = 10; tail twice (Mpb 2/0.2)
     - tt and ss_cold, codes 0 and 3: re-enables 97 to 125 ns, first start 106 to
       137 ns; failure note "Held bias line moved by the tanks at a re-enable"
   * - 14 to 16
     - vc held as in 13, kick from the starter alone, tail twice, vbias not held;
       blanking L = 10, 90 and 45
     - tt code 3 and ss_cold code 0: re-enables 117 to 136 ns, first start 117 to
       162 ns; failure note "Re-enable without the enable kick starts late"
   * - 17
     - vbias held as in 13 with the tail mirror's gate on the reference side; the
       divider isolated at both ends (a PMOS above Rt1 and Men below); vc not
       switched, Mh replaced by the leaker; kick from the starter alone; tail twice;
       blanking L = 90
     - re-enables 57 to 63 ns (tt, code 3), 76 to 92 ns (ss_cold, code 0) and 23 to
       56 ns (ff_hot, code 0); first start 60 ns (tt) and 89 ns (ff_hot), and at
       ss_cold no oscillation until 272 ns; failure note "Held loop states undefined
       at power-up"
   * - 18
     - 17 with blanking L = 45
     - re-enables 50 to 51 ns (tt), 64 to 75 ns (ss_cold) and 21 to 54 ns (ff_hot);
       first start 59 ns (tt), 92 ns (ff_hot) and 272 ns (ss_cold)
   * - 19
     - 18 with Mx's source on vss and a switch between its drain and the reference,
       so Mx's channel stays formed while en is low
     - re-enables 50 to 51 ns (tt, code 3), 64 to 98 ns (ss_cold, codes 0 and 3),
       52 to 80 ns (ss_hot, code 3) and 23 to 62 ns (ff_hot, codes 0 and 3); first
       start 32 ns (tt), 86 ns (ff_hot), 152 ns (ss_hot) and 246 to 317 ns (ss_cold)
   * - 20
     - 19 with the divider not isolated
     - re-enables 99 to 132 ns, first start 90 to 114 ns (tt code 3, ss_cold code 0)
   * - 21
     - 19 with blanking L = 90
     - re-enables 57 to 91 ns, first start 40 ns (tt code 3) and 249 ns (ss_cold
       code 0)
   * - 22
     - tail twice and blanking L = 10 only
     - first start, read both ways, 48 to 66 ns at tt, ss_cold and ff_hot, 138 to
       154 ns at ss_hot; the kick then stops the oscillation at a re-enable (2.2% of
       final 100 ns after the 300 ns gap at ss_cold, code 0); failure note "Faster
       descent alone lets the kick stop the oscillation"
   * - 23
     - 19 with 2/0.15 leakers from vdd to vc and vbias
     - code 0 at the four corners: re-enables 24 to 86 ns, first start 105 ns (tt),
       144 ns (ff_hot), 250 ns (ss_cold) and 275 ns (ss_hot)
   * - 24
     - 22 with the divider's resistors a quarter as long (Rt1 L = 11.5, Rt2 L = 0.925,
       Rt3 L = 9), so that it rebuilds four times faster
     - the end resistance of the short Rt2 raised the target, so the amplitude read
       0.52 to 0.61 V and the power up to 10.2 mW (ff_hot), and the figures are not
       comparable with the others; first start 29 to 80 ns, re-enables 57 to 159 ns
       (four corners, codes 0 and 3)
   * - 25
     - 24 with the kick from the starter alone, Mh kept
     - same target as 24; re-enables 15 to 108 ns, first start 86 to 146 ns (four
       corners, codes 0 and 3)

At ss_cold and ff_hot, code 0, options 17, 18, 19, 22 and 23 read as follows (the
three judged edges of the reenable deck, ns).

=====  ===============  ===============
No.    ss_cold          ff_hot
=====  ===============  ===============
12     105.8, 158.5,    94.4, 58.4,
       158.0            109.0
17     272.0, 75.6,     89.3, 56.3,
       92.2             23.2
18     271.9, 63.9,     91.6, 54.3,
       74.9             21.0
19     245.8, 63.9,     85.8, 61.5,
       74.1             24.0
22     48.5, 171.3,     55.0, 120.2,
       no settling      136.7
23     249.8, 63.9,     143.8, 61.6,
       74.1             24.0
=====  ===============  ===============

No candidate is built into qcore yet. Holding the bias line, isolating the divider at
both ends and feeding the kick from the starter alone (options 19, 21 and 23) settle
every re-enable that was run within 98 ns, with the loop's amplitude and power as
before, but their held nodes have no defined state at the first enable after power-up,
so the first start fails at the slow corners. A faster descent (option 22) settles the
full-current start within 70 ns at three corners but needs the kick kept off the
re-enables. The open points are a defined state of the held nodes for the first
enable, a detector that does not depend on the divider's rebuild, and the first start
at ss_hot. The hold bench (benches/amp_hold.sp, the macro on the extracted core run for 300 ns,
then 10 us with en low, code 3, vctrl = vdd/2) reads vc's drift over the gap; with Mh
in place it is 832 mV at ff_hot, 608 mV at tt, 372 mV at ss_cold and 292 mV at
ss_hot.
A digital amplitude code was not tried.

The slow first start at ss_hot in option 22 comes from the target divider. With en
low its return is open and tr and tb0 sit at vdd; after the edge they come down
through Rt1 to Rt3 against Ctr, Ctb and the four gate networks, and at ss_hot tr was
at 1.0 V 15 ns after the edge, 0.77 V at 80 ns and 0.71 V at 240 ns. The detector's
threshold moves with its gates' level, so the amplitude followed the moving target
(0.36 V at 80 ns, 0.42 V at 240 ns, code 3) instead of settling (250 ns run of the
same scratch core at ss_hot). The same tail is seen in the released loop's final
window at the slow corners (Runs outside CI, section 8). A divider that is settled
at the edge, held over the gap or fast to rebuild, is therefore needed for the first
start as well as for the re-enables.
