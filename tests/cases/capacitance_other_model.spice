* a capacitor model outside the project
.subckt other TOP VSS
X1 TOP VSS sky130_fd_pr__cap_mim_m3_2 w=2 l=2
.ends other
