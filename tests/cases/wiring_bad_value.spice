* wiring_bad_value: a capacitor value that is not a number
.subckt bad A VSS
X0  VSS A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Cw0 A VSS 1.8x-16
.ends bad
