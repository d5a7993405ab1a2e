* wiring_mos_nodes: a transistor with its bulk missing
.subckt nodes A VSS
X0  VSS A VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends nodes
