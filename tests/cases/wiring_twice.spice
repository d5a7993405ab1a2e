* wiring_twice: one capacitor written twice
.subckt twice A VSS
X0  VSS A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Cw0 A VSS 1e-16
Cw0 A VSS 1e-16
.ends twice
