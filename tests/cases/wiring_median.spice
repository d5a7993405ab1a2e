* wiring_median: four control nets at 0, 1, 5 and 9 fF
.subckt median N0 N1 N2 N3 OUT VSS
X0  OUT N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X1  OUT N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X2  OUT N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X3  OUT N3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X4  OUT N3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Cw0 N1 N2 1f
Cw1 N2 VSS 4f
Cw2 N3 VSS 9f
Cw3 OUT VSS 30f
.ends median
