* ==============================================================================
* coil.spice    Lumped transformer, one primary and two secondaries
* ==============================================================================
* The dot of every winding is its first terminal. Values are the coupled-inductor
* model of the specification: Q of 10 at 2.5 GHz from the series resistors.

.subckt coil p1 p2 sa1 sa2 sb1 sb2

* primary
Lp    p1  np  2.99n
Rp    np  p2  4.7

* secondaries
Lsa   sa1 na  0.38n
Rsa   na  sa2 0.60
Lsb   sb1 nb  0.38n
Rsb   nb  sb2 0.60

* coupling
Kpa   Lp  Lsa 0.52
Kpb   Lp  Lsb 0.52
Kab   Lsa Lsb 0.15

.ends coil
