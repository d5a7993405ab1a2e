* inv: written by matsar from the cell's schematic
.subckt inv A Y VDD VSS
Xn0 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xp0 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
.ends inv
