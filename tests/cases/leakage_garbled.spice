* leakage_garbled: a device line cut short
.subckt leakage_garbled A VDD VSS
Xp1 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xp2 A A VDD sky130_fd_pr__pf
.ends leakage_garbled
