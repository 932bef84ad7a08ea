* ==============================================================================
* wireload.spice    Wire loads left out for the loop-gain tests
* ==============================================================================

.subckt wire_crcore op on sp sn vss
.ends wire_crcore

.subckt wire_tune op on vss
.ends wire_tune

.subckt wire_coil p1 p2 vss
.ends wire_coil

.subckt wire_buffer in out vss
.ends wire_buffer
