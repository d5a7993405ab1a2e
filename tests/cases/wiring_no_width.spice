* wiring_no_width: a transistor without w=
.subckt width A VSS
X0  VSS A VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.35
.ends width
