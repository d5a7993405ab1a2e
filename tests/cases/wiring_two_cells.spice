* wiring_two_cells: a netlist that is not flat
.subckt first A VSS
X0  VSS A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends first
.subckt second A VSS
Cw0 A VSS 1e-16
.ends second
