* an instance of a model outside the kit
.subckt doubler VDDC VSS IN OUT
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.0 nf=1
XU1 OUT IN VSS inverter
.ends doubler
