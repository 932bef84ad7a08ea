rumba-quad datasheet
====================

1. Description
--------------

rumba-quad is a quadrature LC oscillator macro for 2.4 to 2.6 GHz on SKY130 (sky130A).
It clocks a die-to-die link that is gated off between bursts, and gives a settled I/Q
clock within 100 ns of a first enable; a re-enable after 100 to 300 ns off does not
yet settle that fast (section 6.1). Two complementary current-reuse LC cores each
drive the primary of one transformer, and each transformer's two secondaries sit in the
source leads of the other core. The tank voltage of one core therefore injects current
into the other, which locks the pair in quadrature without a tail source. Transformer B
couples with the opposite sense to A, and a 10 ohm, 3 pF network at each core source
delays the injected current, so Q always lags I.

Each tank is tuned by a pair of nfet_01v8 varactors on vctrl and a 2-bit binary
switched MIM array on b1 and b0. Four AC-coupled, self-biased inverter buffers drive
the four phases. The cores' bias is a constant-gm floor plus what an amplitude loop
asks for: it compares the peaks of the four tank phases with a target that scales with
vdd, so the tank amplitude and the supply power hold over process and temperature. A
state starter in the bias reference brings the cores up on a rising supply with en
tied high. One nfet_01v8 footer per core and one per buffer power the macro down
when en is low, and the outputs are then parked low. A transistor-level divide-by-16
prescaler on vddd and a synthesised band-select search pick the array code at power-up
against a reference clock and keep it while en gates the oscillator between bursts.

The block diagram below shows the macro. The transformers are lumped coupled-inductor
models outside the drawn core (Lp = 2.99 nH with 4.7 ohm, Ls = 0.38 nH with 0.60 ohm,
kps = 0.52, kss = 0.15).

.. code-block:: text

      vctrl      en  b1 b0  manual rst_n refclk      done
        |         |   |  |     |     |     |           ^
        |     +---+---+--+-----+-----+-----+--------+  |
        |     |   bandsel (sky130_fd_sc_hd, vddd)   |--+
        |     +--+-------+--------+--------+--------+
        |        | en    | b1 b0  | prun   ^ pdiv
    +---+--------+-------+--------+---+    |
    |  qcore: crcore I and Q, varactors, |   |
    |  capbanks, pbias, amploop, footers,|   |
    |  101 pF vdd decoupling             |   |
    +--+--+--+--+------------+--+--+--+--+   |
       ip in qp qn    coils A and B          |
       |  |  |  |                            |
       4 x buffer --> out_ip --> prescaler --+
                      out_qp, out_in, out_qn (dummy loads)

2. Pins
-------

The macro's pins are listed below. Digital inputs and outputs are CMOS levels of their
supply, and vddd must be at the level of vdd.

.. list-table::
   :header-rows: 1
   :widths: 20 10 20 50

   * - Pin
     - Direction
     - Range
     - Function
   * - vdd, vss
     - supply
     - 1.5 to 1.7 V
     - cores, buffers and array drivers
   * - vddd
     - supply
     - vdd
     - prescaler and band-select logic
   * - en
     - in
     - 0 / vdd
     - enables the cores and buffers; low parks the outputs low. A running search holds them on whatever en does.
   * - vctrl
     - in
     - 0.2 V to vdd - 0.2 V
     - varactor control. It must be held at vdd/2 while a search runs (from the release of rst_n with manual low until done rises).
   * - b1, b0
     - in
     - 0 / vdd
     - pin code, b1 the MSB; a set bit switches its capacitor in. It drives the array while manual is high, before the first search and after a refclk timeout.
   * - manual
     - in
     - 0 / vddd
     - high: the pin code drives the array and en alone enables the cores. Raised during a search or after done, it stops the search or releases the found code, and when it falls the search starts again from the MSB. After a refclk timeout the pin code stays until the next reset.
   * - rst_n
     - in
     - 0 / vddd
     - power-up reset, active low and asynchronous. The search starts on the first refclk edges after it rises.
   * - refclk
     - in
     - 96 to 104 MHz
     - search reference, the wanted output frequency divided by 25
   * - done
     - out
     - 0 / vddd
     - high once both bits are decided; the found code then holds until the next reset or manual rises
   * - out_ip, out_qp, out_in, out_qn
     - out
     - 0 to vdd
     - buffered phases, 0, 90, 180 and 270 degrees behind out_ip, 20 fF load each

3. Operating conditions
-----------------------

The macro is specified over the conditions below. The four locked corners of the
sign-off span them: tt (1.6 V, 25 C), ss_cold (ss, 1.5 V, 0 C), ss_hot (ss, 1.5 V,
85 C) and ff_hot (ff, 1.7 V, 85 C), with the resistor and capacitor corners high at ss
and low at ff.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Note
   * - vdd, vddd
     - 1.5 to 1.7 V
     - vddd at the level of vdd
   * - Junction temperature
     - 0 to 85 C
     -
   * - vctrl
     - 0.2 V to vdd - 0.2 V
     - through the user's loop filter (benches: 10 kohm, 20 pF)
   * - Output load
     - 20 fF on each output
     - out_ip also carries the prescaler input
   * - refclk
     - 96 to 104 MHz, wanted frequency divided by 25
     - needed only for the search
   * - Digital input edges
     - 100 ps, 1 kohm source
     - as the benches drive them

4. Electrical characteristics
-----------------------------

The table below gives every row of the sign-off at each locked corner, as the
sign-off run printed it (`signoff run signoff/qvco.toml` in the CI run of the
committed design, `bash .ci/run` in a clean clone). The value at a corner is the worst over the codes and control voltages that the row reads. Figures
marked extracted core come from the capacitance extraction of the drawn qcore with the
coils, buffers and prescaler as netlists and estimated wire loads; the buffer's loop
margin is from its schematic; the model row compares the model with the extracted
core; the logic rows come from the RTL and the routed block. A dash means that the row
is read at other corners only.

.. include:: datasheet_values.rst

Note that the quadrature row reads the 30 mismatch samples at tt, as the
specification asks. At ss_hot, code 3, the 30 samples of make mismatch put Q 88.47
to 91.45 degrees behind I, and their least output swing is 82.5% of vdd (Runs outside
CI, section 2).

5. Curves
---------

5.1 Tuning
~~~~~~~~~~

The frequency of every code against vctrl at each corner is shown below, from the
seven-point block runs (qcore with both coils and the four buffers as load) that the
committed model cards hold (make cards, extracted core). The gain is about four times
higher above vdd/2 than below it, so vdd/2 sits in the lower third of each code's
range.

.. image:: plots/tuning.png

The whole macro's tuning points (crosses) lie within 0.3% of the block curves; both
are read 90 to 100 ns after the start, once the amplitude loop has come down from its
full-current start. Every corner covers 2.4 to 2.6 GHz with no gap, with at least
4.4% of margin at the bottom (2.294 GHz at ff_hot) and 2.2% at the top (2.657 GHz at
ss_hot). The gain at vdd/2 is given in
section 7.

5.2 Start-up
~~~~~~~~~~~~

The start-up from the disabled state at tt, code 2, vctrl = vdd/2, with the 100 uV
seed on tank I at the enable edge, is shown below, with the four outputs over the last
2 ns (sign-off run, extracted core).

.. image:: plots/startup_tt.png

In this run the frequency and both tank amplitudes stay within 1% and 90% of their
final values from 44.2 ns after enable, and the outputs swing 91.9% of vdd with a
duty cycle of 47%. The tanks start at full current, since the amplitude loop's
integrator waits at vdd while en is low, and the loop then brings the amplitude down
to its target over the first 80 to 100 ns; the frequency, which follows the
amplitude by up to 2%, settles with it.

5.3 Quadrature over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Q lag of the 30 fixed-seed mismatch samples at tt, code 2, vctrl = vdd/2 is shown
below (quadrature bench of the sign-off run, extracted core, no trim).

.. image:: plots/quadrature.png

5.4 Phase noise estimate
~~~~~~~~~~~~~~~~~~~~~~~~

The curve below is a Leeson estimate, not a simulation of phase noise: ngspice has no
periodic noise analysis. The tank's noise current comes from .noise at the enabled
operating point at code 2 and the signal power and frequency from a short transient
(noise bench of the sign-off run, extracted core).

.. image:: plots/phase_noise.png

5.5 Output waveforms
~~~~~~~~~~~~~~~~~~~~

The four outputs in steady state at each corner, code 3 (the lowest swing),
vctrl = vdd/2, are shown below with their levels and duty cycles (startup bench of the
sign-off run, extracted core).

.. image:: plots/outputs.png

5.6 The drawn core
~~~~~~~~~~~~~~~~~~

qcore (both cores, varactors and arrays, pbias, the amplitude loop, the enable footers
and 101 pF of vdd decoupling) is drawn by Magic Tcl scripts and is 358 by 601.7 um. It
passes DRC in KLayout and Magic and LVS (`signoff run signoff/qcore.toml`).

.. image:: plots/qcore_layout.png

6. Power-up and band-select timing
----------------------------------

6.1 Enable
~~~~~~~~~~

From the rising edge of en the frequency is within 0.08% of its final value and the
tank amplitude at 99.1% of final or more 100 ns later at every locked corner and code
(settle_freq and settle_amp rows, the specification's reading). The amplitude loop
starts a first enable at full current, so the amplitude overshoots 1.6 to 2.8 times
its final value, and it is within 10% of final both ways, with the frequency within
1%, only 73.6 to 111.2 ns after the edge (settle_time and settle_time_mid rows, worst
ss_cold), which misses the project's 70 ns. With en low the outputs are parked low and
the macro draws 0.58 uA from vdd and vddd together at ff_hot.

A re-enable is slower than a first start, because the enable kick and the tanks' fall
at the edge drive the amplitude above the target and the loop then cuts the current.
The burst pattern of the reenable row (en high 400 ns, low 300, high 200, low 100,
high 40, low 100, high 200 ns, vctrl = vdd/2) gives the settling times below after
its three judged edges, from the sign-off run on the extracted core.

=========  ====  ===========  =============  ================
Corner     Code  First (ns)   After 300 ns   After the 40 ns
                              off (ns)       burst (ns)
=========  ====  ===========  =============  ================
tt         0     81.2         133.8          144.0
tt         3     83.2         130.0          139.7
ss_cold    0     105.8        158.5          158.0
ss_cold    3     106.5        160.9          165.2
ss_hot     0     99.6         131.9          156.6
ss_hot     3     68.5         109.7          159.3
ff_hot     0     94.4         58.4           109.0
ff_hot     3     90.0         51.1           112.5
=========  ====  ===========  =============  ================

After a single gap the re-enable reads as below (make review, en_pulse, extracted
core, vctrl = vdd/2; each cell is the settling time read both ways in ns and the
least amplitude from 100 ns after the edge as a share of final, in %). Gaps of 100 to
300 ns are the worst, and there the amplitude misses the specification's 90% at 100 ns
at most corners (Runs outside CI, section 7).

=========  ====  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Corner     Code  1 ns         5 ns         20 ns        100 ns       300 ns       1 us         3 us         10 us
=========  ====  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
tt         0     2.3/99.8     76.1/96.0    91.6/92.1    127.3/79.4   128.7/80.1   64.5/94.0    78.8/98.3    81.5/98.5
tt         3     2.3/99.9     64.2/97.2    79.7/94.1    121.5/83.3   123.2/83.6   65.3/96.0    83.6/98.9    86.7/99.4
ss_cold    0     2.5/99.8     58.1/97.2    70.6/94.3    126.0/83.3   138.8/77.7   59.6/92.6    94.7/98.7    101.6/99.0
ss_cold    3     3.0/99.9     24.6/97.6    53.0/95.8    113.0/87.9   128.3/84.3   61.1/96.6    95.8/99.9    100.0/99.5
ss_hot     0     2.5/99.9     71.8/94.9    81.7/93.1    107.8/88.8   93.5/90.5    94.5/99.9    126.4/99.5   128.2/99.0
ss_hot     3     2.9/99.9     31.9/96.8    36.2/95.7    39.8/93.0    42.9/93.8    64.5/99.9    94.2/99.7    88.8/99.3
ff_hot     0     2.2/99.8     87.3/93.1    98.9/90.3    101.8/89.8   58.8/95.4    92.8/99.9    103.0/99.8   102.3/99.6
ff_hot     3     1.9/99.8     71.6/96.6    84.4/93.7    103.8/89.2   51.6/94.7    92.0/99.9    101.9/99.8   101.1/99.5
=========  ====  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========

With en tied high and vdd and vddd rising from 0, the macro settles, read both ways,
67.5 to 128.8 ns after vdd reaches 95% on 20 ns and 500 ns ramps (supply_ramp_settle
row, code 3, vctrl held at the nominal vdd/2; 49.1 ns at worst read one way), and
before vdd reaches 95% on a 10 us ramp (make review, read one way).

6.2 Band-select search
~~~~~~~~~~~~~~~~~~~~~~

The search runs in the refclk domain after rst_n rises, unless manual is high. It
forces the cores, buffers and prescaler on and waits until the prescaler runs, so a
search released with a rising supply never counts a core that has not started. It
then sets a trial bit, waits, counts the
prescaler's output over a window and keeps or clears the bit. The MSB is tried first,
then the LSB. The count is compared with the target less an offset, and a bit is kept
when the count reaches it. The numbers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Quantity
     - Value
     - Note
   * - refclk
     - f / 25
     - 96 to 104 MHz for 2.4 to 2.6 GHz
   * - Wait before each window
     - 16 refclk cycles
     - covers start-up and array settling, 154 ns at 104 MHz
   * - Window
     - 64 refclk cycles
     - the prescaler counts 1.5625 x 64 = 100 cycles at the wanted frequency
   * - Target
     - 100 counts
     - one count is 1% of the frequency
   * - Offset
     - 4 counts
     - half an array step (about 2.4%) plus the rise of the range centre above the frequency at vdd/2
   * - Start wait
     - until the prescaler's count moves
     - the third pdiv edge after reset, with the MSB's trial code on the array; at most 4096 refclk cycles, after which the pin code applies, en alone enables the cores and done stays low
   * - Timeout
     - 64 prescaler cycles without refclk
     - about 0.4 us; then the pin code applies, en alone enables the cores and done stays low
   * - Search time
     - about 168 refclk cycles after the cores start
     - two trials of 80 cycles after the start wait, 1.67 to 1.81 us from rst_n at 104 to 96 MHz (bandsel_bench)

vctrl must be held at vdd/2 during the search. With vctrl there the chosen code's
range holds the wanted frequency for targets of 2.40 to 2.60 GHz at every locked corner
(bandsel_bench around the model with the cards of the four corners). After done the
loop may move vctrl anywhere in its range.

6.3 Code change while running
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A code change while the macro runs disturbs the oscillation through the array
capacitors. The switch nodes of a bit that is set are pulled to
vss by their clamps within a nanosecond, and until the switch itself is on, the array
capacitor loads the tank through the clamp. The oscillation then dips to a few
millivolts and grows again. With the code stepped from 1 to 2 at vctrl = vdd/2 the
frequency and amplitude are back within 1% and 90% of their final values after
13.5 ns at tt, 16.4 ns at ss_cold, 14.4 ns at ss_hot and 10.6 ns at ff_hot (make
code-step, extracted core). These are for a step made 100 ns after the macro starts
from its enabled operating point, while the amplitude loop is still settling. A step
made after an enable from the disabled state takes longer than these figures; both
recover inside the search's 16-cycle wait.

7. Model
--------

model/qvco.va is a phase-domain model for OpenVAF. Its phase is the voltage of an
internal node, whose time derivative is the frequency, its frequency is a
piecewise-linear curve of vctrl through seven points for each code, its envelope
settles with the measured constant tau after en rises, once vdd has stayed above 95%
of its nominal level for the measured delay t_supply, and its four outputs swing
between vss and vdd like the buffered phases. The parameters of each corner come from
block runs of qcore with both coils and the four buffers as load, never from the whole
macro, and are kept in model/cards/ (`make cards`, the model_card bench of
benches/cards.toml, outside CI). The model bench of the sign-off run runs the model
with the committed card of each corner and compares its frequency at code 2 and
vctrl = vdd/2 with the whole macro on the extracted core (model_freq row), so the row
judges the card that ships against the circuit as it is. The figures below are those
of the card runs, except the last column, which is the sign-off run's.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 10 12 10 12 14

   * - Corner
     - Code 0 (GHz)
     - Code 1 (GHz)
     - Code 2 (GHz)
     - Code 3 (GHz)
     - Gain at code 2 (MHz/V)
     - tau (ns)
     - LC frequency, code 2 (GHz)
     - Model against macro (%)
   * - tt
     - 2.5488
     - 2.4257
     - 2.3180
     - 2.2264
     - 233
     - 2.31
     - 2.2784
     - 0.130
   * - ss_cold
     - 2.4954
     - 2.3647
     - 2.2515
     - 2.1552
     - 286
     - 3.83
     - 2.1959
     - 0.255
   * - ss_hot
     - 2.4879
     - 2.3572
     - 2.2446
     - 2.1490
     - 220
     - 6.46
     - 2.1955
     - 0.199
   * - ff_hot
     - 2.6245
     - 2.5077
     - 2.4026
     - 2.3142
     - 161
     - 1.62
     - 2.3743
     - 0.168

The delay t_supply comes from one more block run at each corner: vdd and vddd rise
from 0 in 20 ns with en tied high, and the block settles 5.8 ns (tt), 8.9 ns
(ss_cold), 8.3 ns (ss_hot) and 5.5 ns (ff_hot) after vdd reaches 95%. Less the
envelope's own time to 90% (tau ln 10), this leaves 0.43 ns, 0.03 ns, 0 and 1.75 ns.
Before the state starter in pbias it was 47 to 103 ns (card runs of that core).

The model runs 0.13 to 0.26% above the macro (last column, sign-off run). Its block
runs and the whole macro are both read after the amplitude loop has come down from its
full-current start (block runs 90 to 100 ns, the macro 180 to 200 ns); with the block
runs read at 70 to 80 ns, during the descent, the difference was 0.28 to 0.48%
(failure note "Tuning and model frequencies read while the amplitude loop came down").

The code frequencies are at vctrl = vdd/2. The oscillation runs 1.2 to 2.5% above the
LC frequency of the loaded tank, as the transformer coupling sets it off resonance, so
a model built from the tank capacitance alone would miss by that much. The cards
committed in model/cards/, which the band-select testbench reads, were generated from
model_card runs of the committed core (each card names its run).

8. Changes from the published design
------------------------------------

The published transformer-feedback, current-reuse QVCO ran at 0.7 V with
through-silicon-via transformers. The changes made here are listed below with their
reasons.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Reason
   * - 1.5 to 1.7 V supply with nfet_01v8_lvt and pfet_01v8 cores
     - both thresholds and overdrive must fit below the supply when slow and cold
   * - Lumped coupled-inductor transformers outside the drawn core
     - no through-silicon vias in this process; Magic extracts no inductance
   * - PMOS gates AC-coupled and biased from a constant-gm replica (pbias), NMOS still diode-connected through the primary
     - the DC-coupled pair did not start at ss_cold and drew 2.1 mA per core at tt (Core bias decision)
   * - 10 ohm and 3 pF at each core source
     - gives the coupling a 28 to 43 degree lag, so the Q-lagging order is favoured and the other order decays
   * - Varactor gates AC-coupled through MIM and biased through res_high_po
     - with their gates on the tank the varactors stayed in depletion over the control range
   * - One footer per core and 101 pF of vdd decoupling
     - a shared switched ground coupled I and Q in phase
   * - lvt inverters in the buffers, and an output stage that is AC-coupled and self-biased like the first
     - standard-Vt inverters gave about 20% swing at ss_cold, and with the output stage biased from the first stage, mismatch put up to 11.5 degrees of phase error on the outputs at ss_hot
   * - Enable kick and a faster reference in pbias, array clamps gated by the bit pins
     - the bias nodes took 40 to 80 ns to settle after enable, so code 3 did not start within 180 ns at ss_hot (Start-up decision)
   * - Tank trim 10.1 x 10.1 and PMOS gate coupling 11 x 11
     - the drawn core's wiring lowered the band by 3.8% and the swing at ss_cold by 10 points
   * - Prescaler and band-select search on vddd
     - the array code is chosen at power-up against refclk, so the four bands need no trim
   * - A starter in pbias that holds the enable kick on while the reference carries less than about half its current, and vbias's 1 pF returned to vss
     - with en tied to a rising supply the kick got no edge, and the reference left its zero-current state through a weak starter alone, so the tanks started 120 to 250 ns after the supply (failure note "Bias start on a supply ramp with en tied high")
   * - The band search waits for the prescaler's first cycles before its first settling wait
     - a search released with the supply counted its first window before the cores ran and cleared the MSB whatever the frequency
   * - An amplitude loop (amploop) adds current to the bias replica over a constant-gm floor; its detector compares the peaks of the four tank phases, AC-coupled, with a target that scales with vdd
     - the constant-gm bias alone let the tank amplitude run from 0.207 V at ss_cold to 0.855 V at ff_hot and the power from 3.9 to 12.1 mW, and no fixed or process-shaped current served every code (Amplitude decision)

9. Rows not met
---------------

Every row of the specification is met at every locked corner after a first enable.
After a re-enable of 100 to 300 ns off the amplitude misses the specification's 90% at
100 ns at every locked corner for some code and gap (item "Re-enable after 1 ns to
10 us with en low" below). The other items below are the project's own budgets, runs
and checks that are not met, each with its best figure and reason. They stand in the
pending list of the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Item
     - Figure
     - Reason
   * - Settling after every rising en edge of the burst pattern (project row reenable_settle, 100 ns)
     - 109.0 to 165.2 ns, ss_cold, code 3 worst
     - The enable kick and the tanks' fall at the edge drive the amplitude to 2.2 to 3.0 times the target, the loop pulls vc below its operating point, and the amplitude recovers from as little as 51% of final (section 6.1; Amplitude decision, section 6). Thirteen candidates were run; none is built into qcore.
   * - Settling after a first enable, read both ways (project rows settle_time and settle_time_mid, 70 ns)
     - 73.6 to 111.2 ns, ss_cold worst
     - The full-current start overshoots and the loop's descent is slew-limited (section 6.1). A faster descent with a short blanking gave 48 to 66 ns at three corners but 138 to 154 ns at ss_hot and stopped the oscillation at re-enables.
   * - Settling after vdd reaches 95% with en tied high, read both ways (project row supply_ramp_settle, 100 ns)
     - 67.5 to 128.8 ns, ss_cold, 500 ns ramp worst
     - The same full-current start as the row above.
   * - Drift of the loop's vc over 10 us with en low (project row amp_hold_drift, 18 mV, code 3, vctrl = vdd/2)
     - 292 to 832 mV, ff_hot worst
     - The weak PMOS Mh pulls vc to vdd while en is low, so a gap of about 2 us or more starts at full current.
   * - Bias-node settling after enable (project row, 15 ns)
     - 49.2 ns at ff_hot, code 0
     - The amplitude loop starts every enable at full current and brings vbias, and with it the PMOS gates of both cores, down to its operating point over 40 to 50 ns.
   * - Start-up loop gain (budget 1.5, code 3, vctrl 0.2 V)
     - 1.47 at ss_hot (1.62 at ss_cold)
     - With the amplitude loop at its full-current start (make loop-gain, Runs outside CI, section 3); 1.22 to 1.25 at the slow corners with the constant-gm bias alone. A wider loop output device would raise it and lengthen every start's descent; not tried.
   * - Re-enable after 1 ns to 10 us with en low (make review)
     - up to 138.8 ns, and 77.7 to 89.8% of final amplitude at 100 ns, after 100 to 300 ns off
     - Runs outside CI, section 7. Not mended.
   * - Tank amplitude under mismatch at ss_hot (0.35 V, which the tank_amplitude row asks of the nominal circuit)
     - 0.342 V least over 30 samples, code 3
     - The nominal amplitude is 0.397 V there (make mismatch, Runs outside CI, section 2). The cause has not been analysed, and it is not mended.
   * - Tank amplitude at the range crossings sf and ff_hot_low (0.35 V, which the tank_amplitude row asks at the locked corners)
     - 0.313 V at sf_cold, code 0, vctrl 0.2 V
     - make crossings, macro startup (Runs outside CI, section 4); 0.339 V at sf_hot and 0.348 V at ff_hot_low. The cause has not been analysed, and it is not mended.
   * - Planted fault with the MSB switch gate on vss
     - caught at ff_hot only
     - The clamps that the b1 pin turns on still tie the MSB capacitors to vss, and at ss_hot codes 2 and 3 do not oscillate under the fault, so the tuning bench gives no value there and the fault is no clean catch. A second entry of the same patch, aimed at the array bench, is caught at every corner (capbank_binary 0.78 to 1.30 against 1.8 to 2.2).
