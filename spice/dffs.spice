* dffs: written by matsar from the cell's schematic
.subckt dffs D CK SN Q VDD VSS
Xc1n ckb CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xc1p ckb CK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xc2n cki ckb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xc2p cki ckb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xf1n mf mb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xf1p mf mb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xf2n sb Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xf2p sb Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xfcn st SN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xfcp st SN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xt1n m ckb D VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xt1p m cki D VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xt2n m cki mf VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xt2p m ckb mf VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xt3n s cki mb VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xt3p s ckb mb VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xt4n s ckb sb VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xt4p s cki sb VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg1na mb m VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg1nb mb st VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg1pa g1_m m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg1pb mb st g1_m VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg20na Q SN g2_m0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg20nb g2_m0 s VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg20pa Q SN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg20pb Q s VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
.ends dffs
