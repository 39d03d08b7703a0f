* a MOSFET written without its body
.subckt doubler VDDC VSS IN OUT
XMN OUT IN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.0 nf=1
.ends doubler
