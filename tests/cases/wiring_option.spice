* wiring_option: a scale option inside the subcircuit
.subckt option A VSS
.option scale=1e-6
X0  VSS A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends option
