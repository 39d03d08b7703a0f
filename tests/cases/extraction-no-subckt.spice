* the elements of a cell without its .subckt card
Rw0 a1 a2 20
Rw1 a3 b1 20
Rw2 b2 b3 20
Cw0 a1 VSS 2f
