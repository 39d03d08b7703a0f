* A1 just inside the layout target
.subckt doubler VSS
Rw0 a2 a3 20
Rw1 b1 b2 20
Rw2 b3 VSS 20
Cw0 a1 VSS 9.999f
.ends doubler
