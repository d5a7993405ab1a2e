* wiring_array: MIM units and their wiring, no transistor
.subckt array TOP B0 B1 VSS
X0  TOP B0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1  TOP B1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2  TOP B1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 TOP VSS 2.5e-15
Cw1 B0  VSS 1.2e-15
Cw2 B1  VSS 2.1e-15
.ends array
