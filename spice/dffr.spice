* dffr: written by matsar from the cell's schematic
.subckt dffr D CK RN Q VDD VSS
Xc1n ckb CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xc1p ckb CK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xc2n cki ckb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xc2p cki ckb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xf1n mf mb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xf1p mf mb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xf2n sb Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xf2p sb Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xfcn clr RN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xfcp clr RN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xt1n m ckb D VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xt1p m cki D VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xt2n m cki mf VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xt2p m ckb mf VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xt3n s cki mb VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xt3p s ckb mb VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xt4n s ckb sb VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xt4p s cki sb VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg1na mb m g1_m VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg1nb g1_m RN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg1pa mb m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg1pb mb RN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg20na Q clr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg20nb Q s VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg20pa g2_m0 clr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg20pb Q s g2_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
.ends dffr
