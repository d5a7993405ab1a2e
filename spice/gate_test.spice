* gate_test: written by matsar from the cell's schematic
.subckt gate_test IN OUT CLK RN EN Q VDD VSS
Xchain0_n0 c0 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xchain0_p0 c0 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xchain1_n0 c1 c0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xchain1_p0 c1 c0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xchain1_n1 c1 c0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xchain1_p1 c1 c0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xchain2_n0 c2 c1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xchain2_p0 c2 c1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xchain2_n1 c2 c1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xchain2_p1 c2 c1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xchain2_n2 c2 c1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xchain2_p2 c2 c1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xchain2_n3 c2 c1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xchain2_p3 c2 c1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xchain3_n0 OUT c2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xchain3_p0 OUT c2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xchain3_n1 OUT c2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xchain3_p1 OUT c2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xchain3_n2 OUT c2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xchain3_p2 OUT c2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xchain3_n3 OUT c2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xchain3_p3 OUT c2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xchain3_n4 OUT c2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xchain3_p4 OUT c2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xchain3_n5 OUT c2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xchain3_p5 OUT c2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xchain3_n6 OUT c2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xchain3_p6 OUT c2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xchain3_n7 OUT c2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xchain3_p7 OUT c2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xflop_c1n flop_ckb CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xflop_c1p flop_ckb CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xflop_c2n flop_cki flop_ckb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xflop_c2p flop_cki flop_ckb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xflop_f1n flop_mf flop_mb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xflop_f1p flop_mf flop_mb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xflop_f2n flop_sb Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xflop_f2p flop_sb Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xflop_fcn flop_clr RN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xflop_fcp flop_clr RN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xflop_t1n flop_m flop_ckb dd VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xflop_t1p flop_m flop_cki dd VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xflop_t2n flop_m flop_cki flop_mf VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xflop_t2p flop_m flop_ckb flop_mf VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xflop_t3n flop_s flop_cki flop_mb VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xflop_t3p flop_s flop_ckb flop_mb VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xflop_t4n flop_s flop_ckb flop_sb VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xflop_t4p flop_s flop_cki flop_sb VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xflop_g1na flop_mb flop_m flop_g1_m VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xflop_g1nb flop_g1_m RN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xflop_g1pa flop_mb flop_m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xflop_g1pb flop_mb RN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xflop_g20na Q flop_clr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xflop_g20nb Q flop_s VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xflop_g20pa flop_g2_m0 flop_clr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xflop_g20pb Q flop_s flop_g2_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xgate_g0na nq Q gate_m0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xgate_g0nb gate_m0 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xgate_g0pa nq Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xgate_g0pb nq EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xwait_s0n wait_d0 nq VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8
Xwait_s0p wait_d0 nq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.8
Xwait_s1n wait_d1 wait_d0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8
Xwait_s1p wait_d1 wait_d0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.8
Xwait_s2n wait_d2 wait_d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8
Xwait_s2p wait_d2 wait_d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.8
Xwait_on0 dd wait_d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xwait_op0 dd wait_d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xload OUT VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends gate_test
