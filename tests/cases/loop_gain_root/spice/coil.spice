* ==============================================================================
* coil.spice    Ideal transformer stand-in for the loop-gain tests
* ==============================================================================

* a 3 nH primary with no loss, and uncoupled secondaries
.subckt coil p1 p2 sa1 sa2 sb1 sb2
Lp    p1  p2  3n
Lsa   sa1 sa2 0.4n
Lsb   sb1 sb2 0.4n
.ends coil
