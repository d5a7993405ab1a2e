* leakage_bad_number: a width that is not a number
.subckt leakage_bad_number A VDD VSS
Xp1 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2.6 l=0.35
.ends leakage_bad_number
