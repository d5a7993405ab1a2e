* bpswitch_128: written by matsar from the cell's schematic
.subckt bpswitch_128 D EN BST VIN VREFP PLATE VDD VSS
Xenb_n0 ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xenb_p0 ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xenb_n1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xenb_p1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xenb_n2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xenb_p2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xenb_n3 ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xenb_p3 ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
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
Xub_g3na UPB D ub_m3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xub_g3nb ub_m3 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xub_g3pa UPB D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xub_g3pb UPB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xub_g4na UPB D ub_m4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xub_g4nb ub_m4 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xub_g4pa UPB D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xub_g4pb UPB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xub_g5na UPB D ub_m5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xub_g5nb ub_m5 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xub_g5pa UPB D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xub_g5pb UPB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xub_g6na UPB D ub_m6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xub_g6nb ub_m6 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xub_g6pa UPB D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xub_g6pb UPB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb0_g0na PGB UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb0_g0nb PGB NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb0_g0pa pgb0_m0 UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb0_g0pb PGB NG pgb0_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb0_g1na PGB UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb0_g1nb PGB NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb0_g1pa pgb0_m1 UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb0_g1pb PGB NG pgb0_m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb0_g2na PGB UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb0_g2nb PGB NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb0_g2pa pgb0_m2 UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb0_g2pb PGB NG pgb0_m2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb0_g3na PGB UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb0_g3nb PGB NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb0_g3pa pgb0_m3 UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb0_g3pb PGB NG pgb0_m3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb0_g4na PGB UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb0_g4nb PGB NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb0_g4pa pgb0_m4 UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb0_g4pb PGB NG pgb0_m4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb0_g5na PGB UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb0_g5nb PGB NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb0_g5pa pgb0_m5 UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb0_g5pb PGB NG pgb0_m5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb0_g6na PGB UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb0_g6nb PGB NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb0_g6pa pgb0_m6 UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb0_g6pb PGB NG pgb0_m6 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb1_g0na PGB UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb1_g0nb PGB NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb1_g0pa pgb1_m0 UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb1_g0pb PGB NG pgb1_m0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb1_g1na PGB UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb1_g1nb PGB NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb1_g1pa pgb1_m1 UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb1_g1pb PGB NG pgb1_m1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb1_g2na PGB UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb1_g2nb PGB NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb1_g2pa pgb1_m2 UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb1_g2pb PGB NG pgb1_m2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb1_g3na PGB UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb1_g3nb PGB NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb1_g3pa pgb1_m3 UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb1_g3pb PGB NG pgb1_m3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb1_g4na PGB UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb1_g4nb PGB NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb1_g4pa pgb1_m4 UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb1_g4pb PGB NG pgb1_m4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb1_g5na PGB UPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb1_g5nb PGB NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpgb1_g5pa pgb1_m5 UPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpgb1_g5pb PGB NG pgb1_m5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpg0_n0 PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpg0_p0 PG PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpg0_n1 PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpg0_p1 PG PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpg0_n2 PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpg0_p2 PG PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpg0_n3 PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpg0_p3 PG PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpg0_n4 PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpg0_p4 PG PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpg0_n5 PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpg0_p5 PG PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpg0_n6 PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpg0_p6 PG PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpg0_n7 PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpg0_p7 PG PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpg1_n0 PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpg1_p0 PG PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpg1_n1 PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpg1_p1 PG PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpg1_n2 PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpg1_p2 PG PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpg1_n3 PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpg1_p3 PG PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpg1_n4 PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpg1_p4 PG PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpg1_n5 PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpg1_p5 PG PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpg1_n6 PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpg1_p6 PG PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xpg1_n7 PG PGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xpg1_p7 PG PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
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
Xdn_g4na DN D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xdn_g4nb DN ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xdn_g4pa dn_m4 D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xdn_g4pb DN ENB dn_m4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xdn_g5na DN D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xdn_g5nb DN ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xdn_g5pa dn_m5 D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xdn_g5pb DN ENB dn_m5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xdn_g6na DN D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xdn_g6nb DN ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xdn_g6pa dn_m6 D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xdn_g6pb DN ENB dn_m6 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xdn_g7na DN D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xdn_g7nb DN ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xdn_g7pa dn_m7 D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xdn_g7pb DN ENB dn_m7 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xngb_g0na NGB DN ngb_m0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xngb_g0nb ngb_m0 PG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xngb_g0pa NGB DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xngb_g0pb NGB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xngb_g1na NGB DN ngb_m1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xngb_g1nb ngb_m1 PG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xngb_g1pa NGB DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xngb_g1pb NGB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xngb_g2na NGB DN ngb_m2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xngb_g2nb ngb_m2 PG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xngb_g2pa NGB DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xngb_g2pb NGB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xngb_g3na NGB DN ngb_m3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xngb_g3nb ngb_m3 PG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xngb_g3pa NGB DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xngb_g3pb NGB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xng0_n0 NG NGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xng0_p0 NG NGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xng0_n1 NG NGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xng0_p1 NG NGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xng0_n2 NG NGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xng0_p2 NG NGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xng0_n3 NG NGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xng0_p3 NG NGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xng0_n4 NG NGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xng0_p4 NG NGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xng1_n0 NG NGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xng1_p0 NG NGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xng1_n1 NG NGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xng1_p1 NG NGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xng1_n2 NG NGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xng1_p2 NG NGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xng1_n3 NG NGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xng1_p3 NG NGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xng1_n4 NG NGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
Xng1_p4 NG NGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xsp_0 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xsp_1 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xsp_2 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xsp_3 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xsp_4 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xsp_5 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xsp_6 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xsp_7 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xsp_8 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xsp_9 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xsp_10 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xsp_11 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xsp_12 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xsp_13 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xsp_14 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xsp_15 PLATE PG VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xsn_0 PLATE NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.84 l=0.35
Xsn_1 PLATE NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.84 l=0.35
Xsn_2 PLATE NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.84 l=0.35
Xsn_3 PLATE NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.84 l=0.35
Xsn_4 PLATE NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.84 l=0.35
Xsi_0 PLATE BST VIN VSS sky130_fd_pr__nfet_01v8_lvt w=3.84 l=0.35
Xsi_1 PLATE BST VIN VSS sky130_fd_pr__nfet_01v8_lvt w=3.84 l=0.35
.ends bpswitch_128
