* leakage_rules: one device or stack for each counting rule
.subckt leakage_rules A B C D E F G H J K VDD VREFP VSS
* single devices off against a supply
Xsingle   A   A   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xrefp     B   A   VREFP VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
Xcross    VREFP A VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=1
* dummy on one supply, gates on ground, both ends internal
Xdummy    VDD VDD VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xon       C   VSS VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xzero     D   0   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xinner    C   A   D     VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
* stack with a MIM on its middle node
Xstack_t  E   A   MID   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xstack_b  MID A   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xcap      MID VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* stack with its supply device held on
Xhalf_t   F   A   HALF  VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xhalf_b   HALF VSS VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
* middle node on a gate
Xgated_t  G   A   GATED VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xgated_b  GATED A VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xprobe    H   GATED VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
* stack back to its own supply
Xloop_t   VDD A   LOOP  VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xloop_b   LOOP A  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
* three in series, unequal widths and lengths
Xthree_a  J   A   T1    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xthree_b  T1  A   T2    VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xthree_c  T2  A   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
* NMOS only off against ground
Xnmos     K   VSS VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
.ends leakage_rules
