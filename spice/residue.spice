* residue: written by matsar from the cell's schematic
.subckt residue CLK RST_N NS_EN SHARE TOP A B VCM VDD VSS
Xrsa_n RSTA RST_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xrsa_p RSTA RST_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xns_c1_n ns_ckb CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xns_c1_p ns_ckb CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xns_c2_n ns_cki ns_ckb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xns_c2_p ns_cki ns_ckb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xns_t1_n ns_m ns_ckb NS_EN VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xns_t1_p ns_m ns_cki NS_EN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xns_g1_na ns_mb ns_m ns_g1_m VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xns_g1_nb ns_g1_m RST_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xns_g1_pa ns_mb ns_m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xns_g1_pb ns_mb RST_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xns_f1_n ns_mf ns_mb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xns_f1_p ns_mf ns_mb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xns_t2_n ns_m ns_cki ns_mf VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xns_t2_p ns_m ns_ckb ns_mf VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xns_t3_n ns_s ns_cki ns_mb VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xns_t3_p ns_s ns_ckb ns_mb VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xns_g2_na NS ns_s VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xns_g2_nb NS RSTA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xns_g2_pa NS ns_s ns_g2_m VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xns_g2_pb ns_g2_m RSTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xns_f2_n ns_sb NS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xns_f2_p ns_sb NS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xns_t4_n ns_s ns_ckb ns_sb VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xns_t4_p ns_s ns_cki ns_sb VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xrsd0_n rsd_0 RSTA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
Xrsd0_p rsd_0 RSTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
Xrsd0_c VSS rsd_0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5
Xrsd1_n RSTD rsd_0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
Xrsd1_p RSTD rsd_0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
Xrsd1_c VSS RSTD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5
Xrsb_n RSTDB RSTD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xrsb_p RSTDB RSTD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xhold_na HOLDB RSTA hold_m VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xhold_nb hold_m RSTDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xhold_pa HOLDB RSTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xhold_pb HOLDB RSTDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xckd0_n ckd_0 CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
Xckd0_p ckd_0 CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
Xckd0_c VSS ckd_0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5
Xckd1_n CKD ckd_0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
Xckd1_p CKD ckd_0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
Xckd1_c VSS CKD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5
Xckb_n CKDB CKD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xckb_p CKDB CKD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xarm_na ARMB CLK arm_m VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xarm_nb arm_m CKDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xarm_pa ARMB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xarm_pb ARMB CKDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xkeep_na KEEPB ARMB keep_m VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xkeep_nb keep_m HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xkeep_pa KEEPB ARMB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xkeep_pb KEEPB HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xsh0_na SH0B SHARE sh0_m VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xsh0_nb sh0_m RST_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xsh0_pa SH0B SHARE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xsh0_pb SH0B RST_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xsh0i_n SH0 SH0B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xsh0i_p SH0 SH0B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xsh1d0_n sh1d_0 SH0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xsh1d0_p sh1d_0 SH0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5
Xsh1d1_n SH1 sh1d_0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xsh1d1_p SH1 sh1d_0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5
Xsh2d0_n sh2d_0 SH1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xsh2d0_p sh2d_0 SH1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5
Xsh2d1_n SH2 sh2d_0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xsh2d1_p SH2 sh2d_0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5
Xsh3d0_n sh3d_0 SH2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
Xsh3d0_p sh3d_0 SH2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
Xsh3d0_c VSS sh3d_0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1.5
Xsh3d1_n SH3 sh3d_0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
Xsh3d1_p SH3 sh3d_0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
Xsh3d1_c VSS SH3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1.5
Xsh4d0_n sh4d_0 SH3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xsh4d0_p sh4d_0 SH3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5
Xsh4d1_n SH4 sh4d_0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xsh4d1_p SH4 sh4d_0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5
Xsh5d0_n sh5d_0 SH4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xsh5d0_p sh5d_0 SH4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5
Xsh5d1_n SH4D sh5d_0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xsh5d1_p SH4D sh5d_0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5
Xsh4i_n SH4B SH4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xsh4i_p SH4B SH4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xsh4di_n SH4DB SH4D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xsh4di_p SH4DB SH4D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xsh3i_n SH3B SH3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xsh3i_p SH3B SH3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1a_na S1B SH2 s1a_m VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xs1a_nb s1a_m SH3B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xs1a_pa S1B SH2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1a_pb S1B SH3B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1i_n S1X S1B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xs1i_p S1X S1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1j_n S1Y S1X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xs1j_p S1Y S1X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1k_n S1_ON S1Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xs1k_p S1_ON S1Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs2w_na W2B SH0 s2w_m VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xs2w_nb s2w_m SH4DB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xs2w_pa W2B SH0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs2w_pb W2B SH4DB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs2i_n W2 W2B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xs2i_p W2 W2B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs2n_na S2_ON KEEPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xs2n_nb S2_ON W2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xs2n_pa S2_ON KEEPB s2n_m VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xs2n_pb s2n_m W2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xs3w_na W3B SH1 s3w_m VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xs3w_nb s3w_m SH4B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xs3w_pa W3B SH1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3w_pb W3B SH4B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3m_na MODE RST_N s3m_m VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xs3m_nb s3m_m NS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xs3m_pa MODE RST_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3m_pb MODE NS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3mi_n MODEB MODE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xs3mi_p MODEB MODE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3o_na O3 MODEB s3o_m VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xs3o_nb s3o_m W3B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xs3o_pa O3 MODEB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3o_pb O3 W3B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3b_n O3B O3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xs3b_p O3B O3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3n_na S3_ON KEEPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xs3n_nb S3_ON O3B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xs3n_pa S3_ON KEEPB s3n_m VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xs3n_pb s3n_m O3B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xs1b_i_n s1b_ONB S1_ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xs1b_i_p s1b_ONB S1_ON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
Xs1b_r_na s1b_PON s1b_ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xs1b_r_nb s1b_PON s1b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xs1b_r_pa s1b_PON s1b_ONB s1b_r_m VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xs1b_r_pb s1b_r_m s1b_GD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xs1b_q_na s1b_GD S1_ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xs1b_q_nb s1b_GD s1b_PON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xs1b_q_pa s1b_GD S1_ON s1b_q_m VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xs1b_q_pb s1b_q_m s1b_PON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xs1b_cb s1b_CB s1b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xs1b_gc G1 VDD s1b_XC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xs1b_gd s1b_XC s1b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xs1b_in s1b_CB G1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xs1b_hd s1b_CB s1b_PON VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xs1b_pn s1b_P s1b_PON s1b_CB VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35
Xs1b_pp s1b_P s1b_PON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5
Xs1b_ct VDD G1 s1b_CT s1b_CT sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xs1b_tg G1 s1b_P s1b_CT s1b_CT sky130_fd_pr__pfet_01v8_lvt w=8 l=1
Xs1_0 A G1 TOP VSS sky130_fd_pr__nfet_01v8_lvt w=3.33 l=0.35
Xs1_1 A G1 TOP VSS sky130_fd_pr__nfet_01v8_lvt w=3.33 l=0.35
Xs1_2 A G1 TOP VSS sky130_fd_pr__nfet_01v8_lvt w=3.33 l=0.35
Xs1b_c s1b_CT s1b_CB sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
Xs2b_i_n s2b_ONB S2_ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xs2b_i_p s2b_ONB S2_ON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
Xs2b_r_na s2b_PON s2b_ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xs2b_r_nb s2b_PON s2b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xs2b_r_pa s2b_PON s2b_ONB s2b_r_m VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xs2b_r_pb s2b_r_m s2b_GD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xs2b_q_na s2b_GD S2_ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xs2b_q_nb s2b_GD s2b_PON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xs2b_q_pa s2b_GD S2_ON s2b_q_m VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xs2b_q_pb s2b_q_m s2b_PON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xs2b_cb s2b_CB s2b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xs2b_gc G2 VDD s2b_XC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xs2b_gd s2b_XC s2b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xs2b_in s2b_CB G2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xs2b_hd s2b_CB s2b_PON VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xs2b_pn s2b_P s2b_PON s2b_CB VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35
Xs2b_pp s2b_P s2b_PON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5
Xs2b_ct VDD G2 s2b_CT s2b_CT sky130_fd_pr__pfet_01v8_lvt w=2 l=1
Xs2b_tg G2 s2b_P s2b_CT s2b_CT sky130_fd_pr__pfet_01v8_lvt w=2 l=1
Xs2_0 A G2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xs2b_c s2b_CT s2b_CB sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4
Xs3b_i_n s3b_ONB S3_ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xs3b_i_p s3b_ONB S3_ON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
Xs3b_r_na s3b_PON s3b_ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xs3b_r_nb s3b_PON s3b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xs3b_r_pa s3b_PON s3b_ONB s3b_r_m VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xs3b_r_pb s3b_r_m s3b_GD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xs3b_q_na s3b_GD S3_ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xs3b_q_nb s3b_GD s3b_PON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xs3b_q_pa s3b_GD S3_ON s3b_q_m VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xs3b_q_pb s3b_q_m s3b_PON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xs3b_cb s3b_CB s3b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xs3b_gc G3 VDD s3b_XC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xs3b_gd s3b_XC s3b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xs3b_in s3b_CB G3 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xs3b_hd s3b_CB s3b_PON VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xs3b_pn s3b_P s3b_PON s3b_CB VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35
Xs3b_pp s3b_P s3b_PON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5
Xs3b_ct VDD G3 s3b_CT s3b_CT sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xs3b_tg G3 s3b_P s3b_CT s3b_CT sky130_fd_pr__pfet_01v8_lvt w=8 l=1
Xs3_0 B G3 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=3.33 l=0.35
Xs3_1 B G3 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=3.33 l=0.35
Xs3_2 B G3 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=3.33 l=0.35
Xs3b_c s3b_CT s3b_CB sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
.ends residue
