* ==============================================================================
* wireload.spice    Estimated wire loads, one subcircuit per block
* ==============================================================================
* Ideal capacitors to vss, estimated from the planned floorplan. They stand in
* for routing until a block is drawn and extracted, and never enter a leaf cell.
* qcore is drawn, so only the wiring outside it is estimated here, apart from
* wire_core_tank, which block benches of one core use in place of the drawn
* core's tank wiring.

* ------------------------------------------------------------------------------
* Inside qvco
* ------------------------------------------------------------------------------

* coil: leads from the core edge to the transformer
.subckt wire_coil p1 p2 vss
Cp1   p1  vss  15f
Cp2   p2  vss  15f
.ends wire_coil

* buffer: tank tap to the buffer input, output to the pin
.subckt wire_buffer in out vss
Cin   in  vss  5f
Cout  out vss  5f
.ends wire_buffer

* prescaler: a tap from each output pin to its input gate or dummy, and pdiv
* to the band-select logic
.subckt wire_prescaler ip qp in qn out vss
Cip   ip  vss  1f
Cqp   qp  vss  1f
Cin   in  vss  1f
Cqn   qn  vss  1f
Cout  out vss  10f
.ends wire_prescaler

* ------------------------------------------------------------------------------
* For block benches of one core, outside qvco
* ------------------------------------------------------------------------------

* the largest wiring terms on one tank in the capacitance extraction of the
* drawn qcore (each side to vss, and across the tank); the smaller terms are
* left out
.subckt wire_core_tank op on vss
Cop   op  vss  60f
Con   on  vss  60f
Cd    op  on   47f
.ends wire_core_tank
