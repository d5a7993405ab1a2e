* leakage_multiplier: two fingers folded into one line
.subckt leakage_multiplier A VDD VSS
Xp1 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2
.ends leakage_multiplier
