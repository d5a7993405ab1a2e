* bpswitch_1: written by matsar from the cell's schematic
.subckt bpswitch_1 D EN BST VIN VREFP PLATE VDD VSS
Xenb_n0 ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xenb_p0 ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xub_g0na UPB D ub_m0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xub_g0nb ub_m0 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xub_g0pa UPB D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xub_g0pb UPB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb_g0na PGB UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb_g0nb PGB NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb_g0pa pgb_m0 UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb_g0pb PGB NG pgb_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpg_n0 PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpg_p0 PG PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xdn_g0na DN D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xdn_g0nb DN ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xdn_g0pa dn_m0 D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xdn_g0pb DN ENB dn_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xdn_g1na DN D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xdn_g1nb DN ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xdn_g1pa dn_m1 D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xdn_g1pb DN ENB dn_m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xngb_g0na NGB DN ngb_m0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xngb_g0nb ngb_m0 PG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xngb_g0pa NGB DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xngb_g0pb NGB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xng_n0 NG NGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xng_p0 NG NGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xsp_0 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xsn_0 PLATE NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.35
Xsi_0 PLATE BST VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.48 l=0.35
.ends bpswitch_1
