* one capacitor between A1 and B1, the other ring nets joined by resistors only
.subckt doubler VSS
Rw0 a1 a1__a_10_20t0 20
Rw1 a2 a3 20
Rw2 b2 b3 20
Cw0 a1__a_10_20t0 b1__a_50_20t0 4f
.ends doubler
