* a small cell for the device noise tests, beside another cell of the same file
.subckt buffer A Y VSS
X9 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends buffer
.subckt doubler VDDC VSS IN OUT
* the inverter, its load and its filter
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.0
+ nf=1
XMP OUT IN VDDC VDDC sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 nf=1
XR1 OUT MID VSS sky130_fd_pr__res_high_po_0p35 L=20.0 mult=1 m=1
XC1 MID VSS sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1 m=1
.ends doubler
