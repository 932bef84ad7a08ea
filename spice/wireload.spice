* ==============================================================================
* wireload.spice    Estimated wire loads, one subcircuit per block
* ==============================================================================
* Ideal capacitors to vss, estimated from the planned floorplan. They stand in
* for routing until a block is drawn and extracted, and never enter a leaf cell.

* ------------------------------------------------------------------------------
* Inside qcore
* ------------------------------------------------------------------------------

* core: tank straps and source leads to the coil pads
.subckt wire_crcore op on sp sn vss
Cop   op  vss  8f
Con   on  vss  8f
Csp   sp  vss  5f
Csn   sn  vss  5f
.ends wire_crcore

* varactor and array: short straps onto the tank bus
.subckt wire_tune op on vss
Cop   op  vss  4f
Con   on  vss  4f
.ends wire_tune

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
