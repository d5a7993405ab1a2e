* comparator: written by matsar from the cell's schematic
.subckt comparator INP INN CLK Q QB RDY VDD VSS
Xtail_0 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xtail_1 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xtail_2 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xtail_3 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xin_a0 DN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
Xin_a1 DN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
Xin_a2 DN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
Xin_a3 DN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
Xin_b0 DP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
Xin_b1 DP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
Xin_b2 DP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
Xin_b3 DP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
Xin_dl TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
Xin_dr TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
Xrd_l DN CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xrd_r DP CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
Xeq_0 DN CLK DP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
Xtc_0 TAIL CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
Xtc_1 TAIL CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
Xrel_l OUTP DN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xrel_r OUTN DP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xlna_0 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xlna_dl VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xlna_dr OUTP VSS OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xlnb_0 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xlnb_dl VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xlnb_dr OUTN VSS OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xlpa_0 OUTP OUTN TOP VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
Xlpa_dl TOP VDD TOP VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
Xlpa_dr OUTP VDD OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
Xlpb_0 OUTN OUTP TOP VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
Xlpb_dl TOP VDD TOP VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
Xlpb_dr OUTN VDD OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
Xtop_0 TOP CLKB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xtop_1 TOP CLKB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xtop_2 TOP CLKB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xtop_3 TOP CLKB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xckn_0 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
Xckp_0 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1
Xbn_l SP OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.35
Xbn_r SN OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.35
Xbp_l SP OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
Xbp_r SN OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
Xdvn_l SETP SP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35
Xdvn_r SETN SN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35
Xdvp_l SETP SP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35
Xdvp_r SETN SN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35
Xqn_l Q SETN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xqn_r Q QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xqp_t Q SETN Q_M VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35
Xqp_b Q_M QB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35
Xqbn_l QB SETP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xqbn_r QB Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xqbp_t QB SETP QB_M VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35
Xqbp_b QB_M Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35
Xrnn_l RN SETP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xrnn_r RN SETN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xrnp_t RN SETP RN_M VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xrnp_b RN_M SETN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xrdn_0 RDY RN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xrdp_0 RDY RN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
.ends comparator
