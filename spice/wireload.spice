* ==============================================================================
* wireload.spice    Estimated wire loads, one subcircuit per block
* ==============================================================================
* Ideal capacitors to vss, estimated from the planned floorplan. They stand in
* for routing until a block is drawn and extracted, and never enter a leaf cell.
* qcore is drawn, so only the wiring outside it is estimated here.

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
