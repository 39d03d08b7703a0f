* a resistor whose value does not parse
.subckt doubler VSS
Rw0 a1 a2 20
Rw1 a3 b1 20
Rw3 b1 b1__a_50_20t0 12..5
Rw2 b2 b3 20
.ends doubler
