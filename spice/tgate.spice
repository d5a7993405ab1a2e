* tgate: written by matsar from the cell's schematic
.subckt tgate A EN ENB Y VDD VSS
Xn0 Y EN A VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xp0 Y ENB A VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
.ends tgate
