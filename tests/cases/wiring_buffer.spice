* wiring_buffer: two inverters, a tie-off on VDD and an output load
.subckt buffer A Y VDD VSS
Xp1  M   A   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xn1  M   A   VSS VSS sky130_fd_pr__nfet_01v8_lvt
+ w=1 l=0.35
Xp2  Y   M   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xn2  Y   M   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xtie VSS VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xc   Y   VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* A 0.30 + 0.11, M 0.11 + 0.30 + 0.11
Cw0  A   VSS 3e-16
Cw1  A   M   1.1e-16
Cw2  M   VSS 0.3f
Cw3  M   VDD 1.1e-16 $ over the rail
Cw4  Y   VSS 9e-16
Cw5  VDD VSS 2e-14
.ends buffer
