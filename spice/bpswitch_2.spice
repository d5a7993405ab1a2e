* bpswitch_2: written by matsar from the cell's schematic
.subckt bpswitch_2 D EN BST VIN VREFP PLATE VDD VSS
Xdb_n DB D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.35
Xdb_p DB D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
Xua_na UPB D ua_m VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.35
Xua_nb ua_m EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.35
Xua_pa UPB D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5
Xua_pb UPB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5
Xub_n_0 UP UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xub_p_0 UP UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
Xda_na DOWNB DB da_m VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.35
Xda_nb da_m EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.35
Xda_pa DOWNB DB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5
Xda_pb DOWNB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5
Xngb_n NGB NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.35
Xngb_p NGB NG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
Xpgb_n PGB PG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xpgb_p PGB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
Xpgu_0 PG UP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.78 l=0.5
Xpgd_l0 PG NGB pgd_m0 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xpgd_a0 pgd_m0 UP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xngd_0 NG DOWNB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.07 l=0.35
Xngu_l0 NG PGB ngu_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xngu_a0 ngu_m0 DOWNB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xsn_0 PLATE NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.35
Xsi_0 PLATE BST VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.35
Xsp_0 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xsp_1 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=1
.ends bpswitch_2
