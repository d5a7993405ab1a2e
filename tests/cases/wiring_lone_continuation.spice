* wiring_lone_continuation: a continuation before any line
+ w=1 l=0.35
.subckt lone A VSS
X0  VSS A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends lone
