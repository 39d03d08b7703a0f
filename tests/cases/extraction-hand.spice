* a netlist whose ring nets' sums are written out term by term in the extraction tests
.subckt doubler VDDC VSS A1 B1
X0 a1__a_10_20t1 b3 VSS__label1xt0 VSS__label1xt1 sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33
+ as=0.33 ps=2.33 w=2 l=0.15
X1 VDDC__label0xt0 a3 b2 VDDC__label0xt1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Rw0 a1 a1__a_10_20t1 12.5
Rw1 A2 a2__a_30_20n0 1.2k
Cw0 a1__a_10_20t1 VSS__label1xt0 2.5f
Cw1 a1 b1__a_50_20t0 0.75f
Cw2 A2 a2__a_30_20n0 0.3f
Cw3 a2__a_30_20n0 VDDC__label0xt2 1.1e-15
Cw4 a3 gn5 400a
Cw5 b1 b2__a_60_20t0
+ 2.25e-15
Cw6 b3__a_70_20t0 VSS 0.0005p
Cw7 A3__A_80_20T0 VSS 1.5F
Cw8 VDDC VSS 7f
.ends doubler
