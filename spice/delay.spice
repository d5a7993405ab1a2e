* delay: written by matsar from the cell's schematic
.subckt delay A Y VDD VSS
Xs0n d0 A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8
Xs0p d0 A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.8
Xs1n d1 d0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8
Xs1p d1 d0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.8
Xs2n d2 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8
Xs2p d2 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.8
Xon0 Y d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xop0 Y d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
.ends delay
