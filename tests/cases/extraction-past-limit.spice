* A1 just past the layout target
.subckt doubler VSS
Rw0 a2 a3 20
Rw1 b1 b2 20
Rw2 b3 VSS 20
Cw0 a1 VSS 10f
Cw1 a1__a_10_20t0 VSS__label1xt0 1a
.ends doubler
