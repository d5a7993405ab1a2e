* leakage_no_subckt: devices with no subcircuit round them
Xp1 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
.end
