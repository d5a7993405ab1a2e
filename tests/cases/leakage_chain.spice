* leakage_chain: four inverters and a stacked pull-up, one supply per stage
.subckt leakage_chain IN OUT VDD1 VDD2 VDD3 VDD4 VDD5 VSS
Xp1   N1  IN  VDD1 VDD1 sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35
Xn1   N1  IN  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xp2   N2  N1  VDD2 VDD2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xn2   N2  N1  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xp3   N3  N2  VDD3 VDD3 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
Xn3   N3  N2  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xp4   N4  N3  VDD4 VDD4 sky130_fd_pr__pfet_01v8_lvt w=4 l=2
Xn4   N4  N3  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xp5_t OUT N4  MID  VDD5 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
Xp5_b MID N4  VDD5 VDD5 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
Xn5   OUT N4  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends leakage_chain
