* nor2: written by matsar from the cell's schematic
.subckt nor2 A B Y VDD VSS
Xg0na Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg0nb Y B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg0pa m0 A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg0pb Y B m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
.ends nor2
