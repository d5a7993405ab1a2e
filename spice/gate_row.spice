* gate_row: written by matsar from the cell's schematic
.subckt gate_row g0_inv_A g0_inv_Y g1_nand2_A g1_nand2_B g1_nand2_Y g2_nor2_A g2_nor2_B g2_nor2_Y g3_tgate_A g3_tgate_EN g3_tgate_ENB g3_tgate_Y g4_dffr_CK g4_dffr_D g4_dffr_Q g4_dffr_RN g5_dffs_CK g5_dffs_D g5_dffs_Q g5_dffs_SN g6_delay_A g6_delay_Y g7_inv_x4_A g7_inv_x4_Y VDD VSS
Xg0_inv_n0 g0_inv_Y g0_inv_A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg0_inv_p0 g0_inv_Y g0_inv_A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg1_nand2_g0na g1_nand2_Y g1_nand2_A g1_nand2_m0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg1_nand2_g0nb g1_nand2_m0 g1_nand2_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg1_nand2_g0pa g1_nand2_Y g1_nand2_A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg1_nand2_g0pb g1_nand2_Y g1_nand2_B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg2_nor2_g0na g2_nor2_Y g2_nor2_A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg2_nor2_g0nb g2_nor2_Y g2_nor2_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg2_nor2_g0pa g2_nor2_m0 g2_nor2_A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg2_nor2_g0pb g2_nor2_Y g2_nor2_B g2_nor2_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg3_tgate_n0 g3_tgate_Y g3_tgate_EN g3_tgate_A VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg3_tgate_p0 g3_tgate_Y g3_tgate_ENB g3_tgate_A VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg4_dffr_c1n g4_dffr_ckb g4_dffr_CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg4_dffr_c1p g4_dffr_ckb g4_dffr_CK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg4_dffr_c2n g4_dffr_cki g4_dffr_ckb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg4_dffr_c2p g4_dffr_cki g4_dffr_ckb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg4_dffr_f1n g4_dffr_mf g4_dffr_mb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg4_dffr_f1p g4_dffr_mf g4_dffr_mb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg4_dffr_f2n g4_dffr_sb g4_dffr_Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg4_dffr_f2p g4_dffr_sb g4_dffr_Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg4_dffr_fcn g4_dffr_clr g4_dffr_RN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg4_dffr_fcp g4_dffr_clr g4_dffr_RN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg4_dffr_t1n g4_dffr_m g4_dffr_ckb g4_dffr_D VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg4_dffr_t1p g4_dffr_m g4_dffr_cki g4_dffr_D VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg4_dffr_t2n g4_dffr_m g4_dffr_cki g4_dffr_mf VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg4_dffr_t2p g4_dffr_m g4_dffr_ckb g4_dffr_mf VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg4_dffr_t3n g4_dffr_s g4_dffr_cki g4_dffr_mb VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg4_dffr_t3p g4_dffr_s g4_dffr_ckb g4_dffr_mb VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg4_dffr_t4n g4_dffr_s g4_dffr_ckb g4_dffr_sb VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg4_dffr_t4p g4_dffr_s g4_dffr_cki g4_dffr_sb VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg4_dffr_g1na g4_dffr_mb g4_dffr_m g4_dffr_g1_m VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg4_dffr_g1nb g4_dffr_g1_m g4_dffr_RN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg4_dffr_g1pa g4_dffr_mb g4_dffr_m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg4_dffr_g1pb g4_dffr_mb g4_dffr_RN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg4_dffr_g20na g4_dffr_Q g4_dffr_clr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg4_dffr_g20nb g4_dffr_Q g4_dffr_s VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg4_dffr_g20pa g4_dffr_g2_m0 g4_dffr_clr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg4_dffr_g20pb g4_dffr_Q g4_dffr_s g4_dffr_g2_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg5_dffs_c1n g5_dffs_ckb g5_dffs_CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg5_dffs_c1p g5_dffs_ckb g5_dffs_CK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg5_dffs_c2n g5_dffs_cki g5_dffs_ckb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg5_dffs_c2p g5_dffs_cki g5_dffs_ckb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg5_dffs_f1n g5_dffs_mf g5_dffs_mb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg5_dffs_f1p g5_dffs_mf g5_dffs_mb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg5_dffs_f2n g5_dffs_sb g5_dffs_Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg5_dffs_f2p g5_dffs_sb g5_dffs_Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg5_dffs_fcn g5_dffs_st g5_dffs_SN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg5_dffs_fcp g5_dffs_st g5_dffs_SN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg5_dffs_t1n g5_dffs_m g5_dffs_ckb g5_dffs_D VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg5_dffs_t1p g5_dffs_m g5_dffs_cki g5_dffs_D VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg5_dffs_t2n g5_dffs_m g5_dffs_cki g5_dffs_mf VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg5_dffs_t2p g5_dffs_m g5_dffs_ckb g5_dffs_mf VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg5_dffs_t3n g5_dffs_s g5_dffs_cki g5_dffs_mb VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg5_dffs_t3p g5_dffs_s g5_dffs_ckb g5_dffs_mb VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg5_dffs_t4n g5_dffs_s g5_dffs_ckb g5_dffs_sb VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg5_dffs_t4p g5_dffs_s g5_dffs_cki g5_dffs_sb VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg5_dffs_g1na g5_dffs_mb g5_dffs_m VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg5_dffs_g1nb g5_dffs_mb g5_dffs_st VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg5_dffs_g1pa g5_dffs_g1_m g5_dffs_m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg5_dffs_g1pb g5_dffs_mb g5_dffs_st g5_dffs_g1_m VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg5_dffs_g20na g5_dffs_Q g5_dffs_SN g5_dffs_g2_m0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg5_dffs_g20nb g5_dffs_g2_m0 g5_dffs_s VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg5_dffs_g20pa g5_dffs_Q g5_dffs_SN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg5_dffs_g20pb g5_dffs_Q g5_dffs_s VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg6_delay_s0n g6_delay_d0 g6_delay_A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8
Xg6_delay_s0p g6_delay_d0 g6_delay_A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.8
Xg6_delay_s1n g6_delay_d1 g6_delay_d0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8
Xg6_delay_s1p g6_delay_d1 g6_delay_d0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.8
Xg6_delay_s2n g6_delay_d2 g6_delay_d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8
Xg6_delay_s2p g6_delay_d2 g6_delay_d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.8
Xg6_delay_on0 g6_delay_Y g6_delay_d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg6_delay_op0 g6_delay_Y g6_delay_d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg7_inv_x4_n0 g7_inv_x4_Y g7_inv_x4_A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg7_inv_x4_p0 g7_inv_x4_Y g7_inv_x4_A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg7_inv_x4_n1 g7_inv_x4_Y g7_inv_x4_A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg7_inv_x4_p1 g7_inv_x4_Y g7_inv_x4_A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg7_inv_x4_n2 g7_inv_x4_Y g7_inv_x4_A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg7_inv_x4_p2 g7_inv_x4_Y g7_inv_x4_A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xg7_inv_x4_n3 g7_inv_x4_Y g7_inv_x4_A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xg7_inv_x4_p3 g7_inv_x4_Y g7_inv_x4_A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
.ends gate_row
