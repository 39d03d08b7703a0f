* A1 in three nodes, with capacitors to VSS and to B1, for the AC check
.subckt wiring A1 B1 VSS
Rw0 A1 a1__a_n10_20t0 2731.37
Rw1 a1__a_n10_20t0 a1__a_n10_20n1 606.739
Rw2 B1 b1__a_40_20t0 50
Rw3 VSS VSS__label1xt0 3
Cw0 a1 VSS__label1xt0 3.2f
Cw1 a1__a_n10_20t0 VSS 1.02045e-16
Cw2 a1__a_n10_20n1 b1__a_40_20t0 4.7f
Cw3 a1__a_n10_20n1 VSS
+ 0.0081p
Cw4 b1__a_40_20t0 VSS 5f
.ends wiring
