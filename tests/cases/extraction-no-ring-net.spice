* no node of B3
.subckt doubler VSS
Rw0 a1 a2 20
Rw1 a3 b1 20
Cw0 b2 VSS 2f
.ends doubler
