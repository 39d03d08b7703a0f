* a capacitor too large for a double
.subckt doubler VSS
Rw0 a1 a2 20
Rw1 a3 b1 20
Cw0 a1 VSS 1e999
Rw2 b2 b3 20
.ends doubler
