* wiring_no_value: a capacitor with one node and no value
.subckt short A VSS
X0  VSS A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Cw0 A 1e-16
.ends short
