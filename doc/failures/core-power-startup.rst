Core power at tt against start-up at ss_cold
============================================

With the PMOS gate AC-coupled, a large tank swing drives the PMOS into class-C conduction and its mean current rises well above the bias.
At code 0 the tank resistance is highest, so the swing and the current are largest there, while code 3 at ss_cold has the least loop gain.
Every attempt below is a startup bench run at tt and ss_cold (schematic), with power at codes 0, 2 and 3 at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Core and bias
     - Power at tt (mW)
     - ss_cold start-up
   * - 1
     - pfet 120/0.15, lvt 60/0.15, 1.27 pF coupling, resistor reference of L = 16, 20 and 26 um
     - 11.3 at L = 16; 10.8, 9.8, 8.8 at L = 20; 10.2, 8.4, 6.5 at L = 26
     - codes 2 and 3 never start at L = 20 and 26
   * - 2
     - constant-gm bias (replica, 4x device, source resistor), 0.2 pF coupling
     - 9.8, 8.4, 7.9
     - code 2 reaches 19% of final by 100 ns, code 3 never starts
   * - 3
     - pfet 150/0.2, lvt 80/0.25 for lower gds, narrower buffers
     - 10.3, 9.4, 9.0
     - code 3 reaches 5% of final by 100 ns
   * - 4
     - lvt widened to 240/0.25 and the fixed tank capacitance trimmed
     - 8.7, 7.6, 7.1
     - every code settles; least buffer swing 61.6% at code 3
   * - 5
     - 10 ohm and 3 pF source network added (see the coupling phase note), bias resistor 4 kohm, fixed tank capacitance 0.28 pF each way
     - 8.3, 7.5, 7.2
     - every code settles (least amplitude 99.1% of final); least buffer swing 62.3% at code 3

The fix that held was a wider lvt NMOS at L = 0.25 um, which gives most of the core's transconductance at a better gm/Id and lower gds, with the PMOS coupled at about half the tank swing to limit its class-C current.
The constant-gm bias keeps the NMOS gm within 15% from tt to ss_cold, where the resistor reference lost more than half its current.
