* ==============================================================================
* wireload.spice    Wire loads left out for the loop-gain tests
* ==============================================================================

.subckt wire_coil p1 p2 vss
.ends wire_coil

.subckt wire_buffer in out vss
.ends wire_buffer

.subckt wire_core_tank op on vss
.ends wire_core_tank
