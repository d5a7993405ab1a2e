* leakage_unknown_model: a standard-threshold PMOS the table does not hold
.subckt leakage_unknown_model A VDD VSS
Xp1 A A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35
.ends leakage_unknown_model
