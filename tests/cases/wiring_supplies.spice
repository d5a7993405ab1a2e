* wiring_supplies: gates on every default supply and on one control net
.subckt supplies CTL OUT VDD VSS VREFP VCM
X0  OUT VDD   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X1  OUT VSS   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X2  OUT VREFP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X3  OUT vcm   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X4  OUT CTL   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Cw0 VDD   VSS 40f
Cw1 VREFP VSS 30f
Cw2 VCM   VSS 50f
Cw3 CTL   VSS 2f
.ends supplies
