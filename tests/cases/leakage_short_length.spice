* leakage_short_length: a length below the shortest entry of the table
.subckt leakage_short_length A VDD VSS
Xp1 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.3
.ends leakage_short_length
