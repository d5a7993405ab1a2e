* bpswitch_32: written by matsar from the cell's schematic
.subckt bpswitch_32 D EN BST VIN VREFP PLATE VDD VSS
Xenb_n0 ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xenb_p0 ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xenb_n1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xenb_p1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xub_g0na UPB D ub_m0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xub_g0nb ub_m0 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xub_g0pa UPB D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xub_g0pb UPB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xub_g1na UPB D ub_m1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xub_g1nb ub_m1 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xub_g1pa UPB D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xub_g1pb UPB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xub_g2na UPB D ub_m2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xub_g2nb ub_m2 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xub_g2pa UPB D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xub_g2pb UPB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb_g0na PGB UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb_g0nb PGB NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb_g0pa pgb_m0 UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb_g0pb PGB NG pgb_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb_g1na PGB UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb_g1nb PGB NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb_g1pa pgb_m1 UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb_g1pb PGB NG pgb_m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb_g2na PGB UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb_g2nb PGB NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb_g2pa pgb_m2 UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb_g2pb PGB NG pgb_m2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb_g3na PGB UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb_g3nb PGB NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb_g3pa pgb_m3 UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb_g3pb PGB NG pgb_m3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb_g4na PGB UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb_g4nb PGB NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb_g4pa pgb_m4 UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb_g4pb PGB NG pgb_m4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpg_n0 PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpg_p0 PG PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpg_n1 PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpg_p1 PG PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpg_n2 PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpg_p2 PG PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpg_n3 PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpg_p3 PG PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpg_n4 PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpg_p4 PG PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpg_n5 PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpg_p5 PG PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xdn_g0na DN D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xdn_g0nb DN ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xdn_g0pa dn_m0 D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xdn_g0pb DN ENB dn_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xdn_g1na DN D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xdn_g1nb DN ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xdn_g1pa dn_m1 D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xdn_g1pb DN ENB dn_m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xdn_g2na DN D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xdn_g2nb DN ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xdn_g2pa dn_m2 D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xdn_g2pb DN ENB dn_m2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xdn_g3na DN D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xdn_g3nb DN ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xdn_g3pa dn_m3 D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xdn_g3pb DN ENB dn_m3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xngb_g0na NGB DN ngb_m0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xngb_g0nb ngb_m0 PG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xngb_g0pa NGB DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xngb_g0pb NGB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xngb_g1na NGB DN ngb_m1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xngb_g1nb ngb_m1 PG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xngb_g1pa NGB DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xngb_g1pb NGB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xng_n0 NG NGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xng_p0 NG NGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xng_n1 NG NGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xng_p1 NG NGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xng_n2 NG NGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xng_p2 NG NGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xng_n3 NG NGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xng_p3 NG NGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xsp_0 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xsp_1 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xsp_2 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xsp_3 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xsp_4 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xsp_5 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xsn_0 PLATE NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.35
Xsn_1 PLATE NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.35
Xsi_0 PLATE BST VIN VSS sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.35
.ends bpswitch_32
