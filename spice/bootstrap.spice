* bootstrap: written by matsar from the cell's schematic
.subckt bootstrap ON VIN BST VDD VSS
Xb_i_n0 b_ONB ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xb_i_p0 b_ONB ON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xb_i_n1 b_ONB ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xb_i_p1 b_ONB ON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xb_r_g0na b_PON b_ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xb_r_g0nb b_PON b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xb_r_g0pa b_r_m0 b_ONB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xb_r_g0pb b_PON b_GD b_r_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xb_r_g1na b_PON b_ONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xb_r_g1nb b_PON b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xb_r_g1pa b_r_m1 b_ONB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xb_r_g1pb b_PON b_GD b_r_m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xb_q_g0na b_GD ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xb_q_g0nb b_GD b_PON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xb_q_g0pa b_q_m0 ON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xb_q_g0pb b_GD b_PON b_q_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xb_q_g1na b_GD ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xb_q_g1nb b_GD b_PON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xb_q_g1pa b_q_m1 ON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xb_q_g1pb b_GD b_PON b_q_m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xb_h_n0 b_PONB b_PON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xb_h_p0 b_PONB b_PON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xb_cb b_CB b_PONB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xb_gc BST VDD b_XC VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35
Xb_gd b_XC b_GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xb_in b_CB BST VIN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xb_hd b_CB b_PON VIN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xb_pn b_P b_PON b_CB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xb_pp b_P b_PON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
Xb_ct VDD BST b_CT b_CT sky130_fd_pr__pfet_01v8_lvt w=1 l=1
Xb_tg BST b_P b_CT b_CT sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xb_c b_CT b_CB sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
.ends bootstrap
