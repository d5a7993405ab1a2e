* bpswitch_128: written by matsar from the cell's schematic
.subckt bpswitch_128 D EN BST VIN VREFP PLATE VDD VSS
Xdb_n DB D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.5333 l=0.35
Xdb_p DB D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.5
Xua_na UPB D ua_m VSS sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.35
Xua_nb ua_m EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.35
Xua_pa UPB D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.5
Xua_pb UPB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.5
Xub_n_0 UP UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xub_n_1 UP UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xub_n_2 UP UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xub_n_3 UP UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xub_p_0 UP UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xub_p_1 UP UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xub_p_2 UP UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xub_p_3 UP UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xub_p_4 UP UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xub_p_5 UP UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xub_p_6 UP UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xub_p_7 UP UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xda_na DOWNB DB da_m VSS sky130_fd_pr__nfet_01v8_lvt w=12.8 l=0.35
Xda_nb da_m EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12.8 l=0.35
Xda_pa DOWNB DB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.5
Xda_pb DOWNB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.5
Xngb_n NGB NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.35
Xngb_p NGB NG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10.6667 l=0.5
Xpgb_n PGB PG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12.8 l=0.35
Xpgb_p PGB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
Xpgu_0 PG UP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.56 l=0.5
Xpgu_1 PG UP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.56 l=0.5
Xpgu_2 PG UP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.56 l=0.5
Xpgu_3 PG UP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.56 l=0.5
Xpgu_4 PG UP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.56 l=0.5
Xpgu_5 PG UP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.56 l=0.5
Xpgu_6 PG UP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.56 l=0.5
Xpgu_7 PG UP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.56 l=0.5
Xpgd_l0 PG NGB pgd_m0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xpgd_a0 pgd_m0 UP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xpgd_l1 PG NGB pgd_m1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xpgd_a1 pgd_m1 UP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xpgd_l2 PG NGB pgd_m2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xpgd_a2 pgd_m2 UP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xpgd_l3 PG NGB pgd_m3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xpgd_a3 pgd_m3 UP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xpgd_l4 PG NGB pgd_m4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xpgd_a4 pgd_m4 UP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xpgd_l5 PG NGB pgd_m5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xpgd_a5 pgd_m5 UP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xpgd_l6 PG NGB pgd_m6 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xpgd_a6 pgd_m6 UP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xpgd_l7 PG NGB pgd_m7 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xpgd_a7 pgd_m7 UP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
Xngd_0 NG DOWNB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.41 l=0.35
Xngd_1 NG DOWNB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.41 l=0.35
Xngd_2 NG DOWNB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.41 l=0.35
Xngd_3 NG DOWNB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.41 l=0.35
Xngd_4 NG DOWNB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.41 l=0.35
Xngu_l0 NG PGB ngu_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xngu_a0 ngu_m0 DOWNB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xngu_l1 NG PGB ngu_m1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xngu_a1 ngu_m1 DOWNB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xngu_l2 NG PGB ngu_m2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xngu_a2 ngu_m2 DOWNB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xngu_l3 NG PGB ngu_m3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xngu_a3 ngu_m3 DOWNB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xngu_l4 NG PGB ngu_m4 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xngu_a4 ngu_m4 DOWNB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xngu_l5 NG PGB ngu_m5 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xngu_a5 ngu_m5 DOWNB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xngu_l6 NG PGB ngu_m6 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xngu_a6 ngu_m6 DOWNB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xngu_l7 NG PGB ngu_m7 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xngu_a7 ngu_m7 DOWNB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xsn_0 PLATE NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.66 l=0.35
Xsn_1 PLATE NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.66 l=0.35
Xsn_2 PLATE NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.66 l=0.35
Xsn_3 PLATE NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.66 l=0.35
Xsn_4 PLATE NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.66 l=0.35
Xsn_5 PLATE NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.66 l=0.35
Xsn_6 PLATE NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.66 l=0.35
Xsi_0 PLATE BST VIN VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.35
Xsi_1 PLATE BST VIN VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.35
Xsi_2 PLATE BST VIN VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.35
Xsi_3 PLATE BST VIN VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.35
Xsp_0 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_1 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_2 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_3 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_4 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_5 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_6 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_7 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_8 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_9 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_10 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_11 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_12 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_13 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_14 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_15 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_16 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_17 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_18 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_19 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_20 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_21 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_22 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_23 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_24 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_25 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_26 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_27 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_28 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_29 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_30 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_31 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
.ends bpswitch_128
