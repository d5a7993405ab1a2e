* residue: written by matsar from the cell's schematic
.subckt residue CLK RST_N NS_EN SHARE TOP A B VCM VDD VSS
Xshb_g0na SHB SHARE shb_m0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xshb_g0nb shb_m0 RST_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xshb_g0pa SHB SHARE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xshb_g0pb SHB RST_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xsh0_n0 SH0 SHB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xsh0_p0 SH0 SHB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xsh40_n0 SHT0 SH3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xsh40_p0 SHT0 SH3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xsh41_n0 SHT1 SHT0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xsh41_p0 SHT1 SHT0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xsh42_n0 SHT2 SHT1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xsh42_p0 SHT2 SHT1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xsh43_n0 SH4 SHT2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xsh43_p0 SH4 SHT2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xshn_g0na SHNB SHARE shn_m0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xshn_g0nb shn_m0 NS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xshn_g0pa SHNB SHARE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xshn_g0pb SHNB NS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xw2_g0na W2 SHNB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xw2_g0nb W2 SH4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xw2_g0pa w2_m0 SHNB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xw2_g0pb W2 SH4 w2_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs2_g0na S2_ON W2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs2_g0nb S2_ON KEEPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs2_g0pa s2_m0 W2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs2_g0pb S2_ON KEEPB s2_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs2_g1na S2_ON W2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs2_g1nb S2_ON KEEPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs2_g1pa s2_m1 W2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs2_g1pb S2_ON KEEPB s2_m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs2b_i_n0 s2b_ONB S2_ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs2b_i_p0 s2b_ONB S2_ON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs2b_i_n1 s2b_ONB S2_ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs2b_i_p1 s2b_ONB S2_ON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs2b_r_g0na s2b_PON s2b_ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs2b_r_g0nb s2b_PON s2b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs2b_r_g0pa s2b_r_m0 s2b_ONB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs2b_r_g0pb s2b_PON s2b_GD s2b_r_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs2b_r_g1na s2b_PON s2b_ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs2b_r_g1nb s2b_PON s2b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs2b_r_g1pa s2b_r_m1 s2b_ONB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs2b_r_g1pb s2b_PON s2b_GD s2b_r_m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs2b_r_g2na s2b_PON s2b_ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs2b_r_g2nb s2b_PON s2b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs2b_r_g2pa s2b_r_m2 s2b_ONB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs2b_r_g2pb s2b_PON s2b_GD s2b_r_m2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs2b_r_g3na s2b_PON s2b_ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs2b_r_g3nb s2b_PON s2b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs2b_r_g3pa s2b_r_m3 s2b_ONB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs2b_r_g3pb s2b_PON s2b_GD s2b_r_m3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs2b_q_g0na s2b_GD S2_ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs2b_q_g0nb s2b_GD s2b_PON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs2b_q_g0pa s2b_q_m0 S2_ON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs2b_q_g0pb s2b_GD s2b_PON s2b_q_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs2b_q_g1na s2b_GD S2_ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs2b_q_g1nb s2b_GD s2b_PON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs2b_q_g1pa s2b_q_m1 S2_ON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs2b_q_g1pb s2b_GD s2b_PON s2b_q_m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs2b_h_n0 s2b_PONB s2b_PON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs2b_h_p0 s2b_PONB s2b_PON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xsh3d_s0n sh3d_d0 SH0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.35
Xsh3d_s0p sh3d_d0 SH0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1.35
Xsh3d_s1n sh3d_d1 sh3d_d0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.35
Xsh3d_s1p sh3d_d1 sh3d_d0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1.35
Xsh3d_s2n sh3d_d2 sh3d_d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.35
Xsh3d_s2p sh3d_d2 sh3d_d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1.35
Xsh3d_on0 SH3 sh3d_d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xsh3d_op0 SH3 sh3d_d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1m_g0na S1B SH0 s1m_m0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs1m_g0nb s1m_m0 NS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs1m_g0pa S1B SH0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1m_g0pb S1B NS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1_g0na S1_ON S1B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs1_g0nb S1_ON SH3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs1_g0pa s1_m0 S1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1_g0pb S1_ON SH3 s1_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1_g1na S1_ON S1B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs1_g1nb S1_ON SH3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs1_g1pa s1_m1 S1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1_g1pb S1_ON SH3 s1_m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1b_i_n0 s1b_ONB S1_ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs1b_i_p0 s1b_ONB S1_ON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1b_i_n1 s1b_ONB S1_ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs1b_i_p1 s1b_ONB S1_ON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1b_r_g0na s1b_PON s1b_ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs1b_r_g0nb s1b_PON s1b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs1b_r_g0pa s1b_r_m0 s1b_ONB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1b_r_g0pb s1b_PON s1b_GD s1b_r_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1b_r_g1na s1b_PON s1b_ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs1b_r_g1nb s1b_PON s1b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs1b_r_g1pa s1b_r_m1 s1b_ONB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1b_r_g1pb s1b_PON s1b_GD s1b_r_m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1b_r_g2na s1b_PON s1b_ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs1b_r_g2nb s1b_PON s1b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs1b_r_g2pa s1b_r_m2 s1b_ONB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1b_r_g2pb s1b_PON s1b_GD s1b_r_m2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1b_r_g3na s1b_PON s1b_ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs1b_r_g3nb s1b_PON s1b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs1b_r_g3pa s1b_r_m3 s1b_ONB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1b_r_g3pb s1b_PON s1b_GD s1b_r_m3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1b_q_g0na s1b_GD S1_ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs1b_q_g0nb s1b_GD s1b_PON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs1b_q_g0pa s1b_q_m0 S1_ON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1b_q_g0pb s1b_GD s1b_PON s1b_q_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1b_q_g1na s1b_GD S1_ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs1b_q_g1nb s1b_GD s1b_PON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs1b_q_g1pa s1b_q_m1 S1_ON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1b_q_g1pb s1b_GD s1b_PON s1b_q_m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1b_h_n0 s1b_PONB s1b_PON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs1b_h_p0 s1b_PONB s1b_PON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xrsa_n0 RSTA RST_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xrsa_p0 RSTA RST_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xrsd_s0n rsd_d0 RSTA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.35
Xrsd_s0p rsd_d0 RSTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1.35
Xrsd_s1n rsd_d1 rsd_d0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.35
Xrsd_s1p rsd_d1 rsd_d0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1.35
Xrsd_s2n rsd_d2 rsd_d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.35
Xrsd_s2p rsd_d2 rsd_d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1.35
Xrsd_on0 RSTD rsd_d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xrsd_op0 RSTD rsd_d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xrsb_n0 RSTDB RSTD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xrsb_p0 RSTDB RSTD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xhold_g0na HOLDB RSTA hold_m0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xhold_g0nb hold_m0 RSTDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xhold_g0pa HOLDB RSTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xhold_g0pb HOLDB RSTDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xnsb_n0 NSB NS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xnsb_p0 NSB NS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpb_g0na PB NSB pb_m0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpb_g0nb pb_m0 SH0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpb_g0pa PB NSB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpb_g0pb PB SH0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xrq_g0na RQ RST_N rq_m0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xrq_g0nb rq_m0 PB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xrq_g0pa RQ RST_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xrq_g0pb RQ PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xw3_g0na W3 SHB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xw3_g0nb W3 SH3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xw3_g0pa w3_m0 SHB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xw3_g0pb W3 SH3 w3_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xr3_g0na X3 W3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xr3_g0nb X3 RQ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xr3_g0pa r3_m0 W3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xr3_g0pb X3 RQ r3_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3_g0na S3_ON X3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs3_g0nb S3_ON KEEPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs3_g0pa s3_m0 X3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3_g0pb S3_ON KEEPB s3_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3_g1na S3_ON X3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs3_g1nb S3_ON KEEPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs3_g1pa s3_m1 X3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3_g1pb S3_ON KEEPB s3_m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3b_i_n0 s3b_ONB S3_ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs3b_i_p0 s3b_ONB S3_ON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3b_i_n1 s3b_ONB S3_ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs3b_i_p1 s3b_ONB S3_ON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3b_r_g0na s3b_PON s3b_ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs3b_r_g0nb s3b_PON s3b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs3b_r_g0pa s3b_r_m0 s3b_ONB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3b_r_g0pb s3b_PON s3b_GD s3b_r_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3b_r_g1na s3b_PON s3b_ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs3b_r_g1nb s3b_PON s3b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs3b_r_g1pa s3b_r_m1 s3b_ONB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3b_r_g1pb s3b_PON s3b_GD s3b_r_m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3b_r_g2na s3b_PON s3b_ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs3b_r_g2nb s3b_PON s3b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs3b_r_g2pa s3b_r_m2 s3b_ONB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3b_r_g2pb s3b_PON s3b_GD s3b_r_m2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3b_r_g3na s3b_PON s3b_ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs3b_r_g3nb s3b_PON s3b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs3b_r_g3pa s3b_r_m3 s3b_ONB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3b_r_g3pb s3b_PON s3b_GD s3b_r_m3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3b_q_g0na s3b_GD S3_ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs3b_q_g0nb s3b_GD s3b_PON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs3b_q_g0pa s3b_q_m0 S3_ON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3b_q_g0pb s3b_GD s3b_PON s3b_q_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3b_q_g1na s3b_GD S3_ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs3b_q_g1nb s3b_GD s3b_PON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs3b_q_g1pa s3b_q_m1 S3_ON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3b_q_g1pb s3b_GD s3b_PON s3b_q_m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs3b_h_n0 s3b_PONB s3b_PON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xs3b_h_p0 s3b_PONB s3b_PON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xns_c1n ns_ckb CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xns_c1p ns_ckb CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xns_c2n ns_cki ns_ckb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xns_c2p ns_cki ns_ckb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xns_f1n ns_mf ns_mb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xns_f1p ns_mf ns_mb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xns_f2n ns_sb NS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xns_f2p ns_sb NS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xns_fcn ns_clr RST_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xns_fcp ns_clr RST_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xns_t1n ns_m ns_ckb NS_EN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xns_t1p ns_m ns_cki NS_EN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xns_t2n ns_m ns_cki ns_mf VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xns_t2p ns_m ns_ckb ns_mf VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xns_t3n ns_s ns_cki ns_mb VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xns_t3p ns_s ns_ckb ns_mb VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xns_t4n ns_s ns_ckb ns_sb VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xns_t4p ns_s ns_cki ns_sb VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xns_g1na ns_mb ns_m ns_g1_m VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xns_g1nb ns_g1_m RST_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xns_g1pa ns_mb ns_m VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xns_g1pb ns_mb RST_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xns_g20na NS ns_clr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xns_g20nb NS ns_s VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xns_g20pa ns_g2_m0 ns_clr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xns_g20pb NS ns_s ns_g2_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xcka_n0 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xcka_p0 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xckc_n0 CLKI CLKB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xckc_p0 CLKI CLKB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xckd_s0n ckd_d0 CLKI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.35
Xckd_s0p ckd_d0 CLKI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1.35
Xckd_s1n ckd_d1 ckd_d0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.35
Xckd_s1p ckd_d1 ckd_d0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1.35
Xckd_s2n ckd_d2 ckd_d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.35
Xckd_s2p ckd_d2 ckd_d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1.35
Xckd_on0 CKD ckd_d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xckd_op0 CKD ckd_d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xckb_n0 CKDB CKD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xckb_p0 CKDB CKD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xarm_g0na ARMB CLK arm_m0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xarm_g0nb arm_m0 CKDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xarm_g0pa ARMB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xarm_g0pb ARMB CKDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xkeep_g0na KEEPB ARMB keep_m0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xkeep_g0nb keep_m0 HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xkeep_g0pa KEEPB ARMB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xkeep_g0pb KEEPB HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xkeep_g1na KEEPB ARMB keep_m1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xkeep_g1nb keep_m1 HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xkeep_g1pa KEEPB ARMB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xkeep_g1pb KEEPB HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xs1b_cb s1b_CB s1b_PONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xs1b_gc G1 VDD s1b_XC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xs1b_gd s1b_XC s1b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xs1b_in s1b_CB G1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xs1b_hd s1b_CB s1b_PON VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xs1b_pn s1b_P s1b_PON s1b_CB VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35
Xs1b_pp s1b_P s1b_PON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5
Xs1b_ct VDD G1 s1b_CT s1b_CT sky130_fd_pr__pfet_01v8_lvt w=1 l=1
Xs1b_tg G1 s1b_P s1b_CT s1b_CT sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xs1_0 A G1 TOP VSS sky130_fd_pr__nfet_01v8_lvt w=3.33 l=0.35
Xs1_1 A G1 TOP VSS sky130_fd_pr__nfet_01v8_lvt w=3.33 l=0.35
Xs1_2 A G1 TOP VSS sky130_fd_pr__nfet_01v8_lvt w=3.33 l=0.35
Xs1b_c s1b_CT s1b_CB sky130_fd_pr__cap_mim_m3_1 w=18.1 l=18.1
Xs2b_cb s2b_CB s2b_PONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xs2b_gc G2 VDD s2b_XC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xs2b_gd s2b_XC s2b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xs2b_in s2b_CB G2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xs2b_hd s2b_CB s2b_PON VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xs2b_pn s2b_P s2b_PON s2b_CB VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35
Xs2b_pp s2b_P s2b_PON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5
Xs2b_ct VDD G2 s2b_CT s2b_CT sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xs2b_tg G2 s2b_P s2b_CT s2b_CT sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xs2_0 A G2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xs2b_c s2b_CT s2b_CB sky130_fd_pr__cap_mim_m3_1 w=21.7 l=21.7
Xs3b_cb s3b_CB s3b_PONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xs3b_gc G3 VDD s3b_XC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xs3b_gd s3b_XC s3b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xs3b_in s3b_CB G3 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xs3b_hd s3b_CB s3b_PON VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xs3b_pn s3b_P s3b_PON s3b_CB VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35
Xs3b_pp s3b_P s3b_PON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5
Xs3b_ct VDD G3 s3b_CT s3b_CT sky130_fd_pr__pfet_01v8_lvt w=1 l=1
Xs3b_tg G3 s3b_P s3b_CT s3b_CT sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xs3_0 B G3 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=3.33 l=0.35
Xs3_1 B G3 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=3.33 l=0.35
Xs3_2 B G3 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=3.33 l=0.35
Xs3b_c s3b_CT s3b_CB sky130_fd_pr__cap_mim_m3_1 w=18.1 l=18.1
.ends residue
