* leakage_no_width: a PMOS without w=
.subckt leakage_no_width A VDD VSS
Xp1 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35
.ends leakage_no_width
