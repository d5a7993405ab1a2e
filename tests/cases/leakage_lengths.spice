* leakage_lengths: sizes on and just past the entries of the table
.subckt leakage_lengths A VDD VSS
Xat       A   A   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xbelow    A   A   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.499
Xpast     A   A   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.501
Xlongest  A   A   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=2
Xfalling  A   A   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35
Xrising   A   A   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.5
Xwidest   A   A   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=1
.ends leakage_lengths
