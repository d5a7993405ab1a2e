* wiring_unknown_line: a diode element among the wiring
.subckt unknown A VSS
X0  VSS A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Cw0 A VSS 1e-16
D0  VSS A sky130_fd_pr__diode_pw2nd_05v5 area=1
.ends unknown
