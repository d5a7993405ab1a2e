* cdac: written by matsar from the cell's schematic
.subckt cdac TOP CR_A CR_B BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPT VSS
Xu0_0 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu0_1 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu0_2 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu0_3 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu0_4 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu0_5 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu0_6 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu0_7 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu0_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu0_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu0_10 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu0_11 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu0_12 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu0_13 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu0_14 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu0_15 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu0_16 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu0_17 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu0_18 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu0_19 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu0_20 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu0_21 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu0_22 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu0_23 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu0_24 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu0_25 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu0_26 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu0_27 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu0_28 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu0_29 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu0_30 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu0_31 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu1_0 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_1 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_2 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu1_3 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_4 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_5 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_6 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_7 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_10 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_11 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_12 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_13 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_14 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_15 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_16 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_17 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_18 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_19 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_20 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_21 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_22 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_23 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_24 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_25 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_26 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_27 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_28 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_29 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu1_30 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu1_31 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_0 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_1 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_2 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu2_3 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_4 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_5 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_6 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_7 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_10 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_11 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_12 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_13 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_14 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_15 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_16 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_17 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_18 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_19 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_20 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_21 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_22 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_23 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_24 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_25 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_26 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_27 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_28 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_29 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu2_30 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu2_31 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_0 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_1 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_2 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_3 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_4 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_5 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_6 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_7 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_10 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_11 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_12 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_13 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_14 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_15 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_16 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_17 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_18 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_19 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_20 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_21 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_22 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_23 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_24 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_25 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_26 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_27 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_28 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_29 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_30 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu3_31 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_0 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_1 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_2 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_3 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_4 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_5 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_6 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_7 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_10 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_11 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_12 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_13 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_14 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_15 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_16 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_17 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_18 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_19 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_20 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_21 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_22 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_23 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_24 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_25 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_26 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_27 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_28 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_29 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_30 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu4_31 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_0 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_1 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_2 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_3 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_4 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_5 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_6 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_7 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_10 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_11 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_12 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_13 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_14 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_15 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_16 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_17 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_18 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_19 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_20 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_21 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_22 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_23 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_24 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_25 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_26 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_27 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_28 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_29 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_30 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu5_31 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_0 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_1 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_2 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_3 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_4 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_5 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_6 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_7 TOP BP2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_10 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_11 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_12 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_13 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_14 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_15 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_16 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_17 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_18 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_19 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_20 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_21 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_22 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_23 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_24 TOP BP2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_25 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_26 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_27 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_28 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_29 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_30 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu6_31 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_0 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_1 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_2 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_3 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_4 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_5 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_6 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_7 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_10 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_11 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_12 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_13 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_14 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_15 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_16 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_17 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_18 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_19 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_20 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_21 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_22 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_23 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_24 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_25 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_26 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_27 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_28 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_29 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_30 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu7_31 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_0 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_1 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_2 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_3 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_4 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_5 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_6 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_7 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_10 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_11 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_12 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_13 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_14 TOP BP1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_15 TOP BP0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_16 TOP BPT sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_17 TOP BP1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_18 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_19 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_20 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_21 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_22 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_23 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_24 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_25 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_26 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_27 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_28 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_29 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_30 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu8_31 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_0 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_1 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_2 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_3 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_4 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_5 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_6 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_7 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_10 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_11 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_12 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_13 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_14 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_15 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_16 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_17 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_18 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_19 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_20 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_21 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_22 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_23 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_24 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_25 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_26 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_27 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_28 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_29 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_30 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu9_31 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_0 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_1 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_2 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_3 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_4 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_5 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_6 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_7 TOP BP2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_10 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_11 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_12 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_13 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_14 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_15 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_16 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_17 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_18 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_19 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_20 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_21 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_22 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_23 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_24 TOP BP2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_25 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_26 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_27 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_28 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_29 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_30 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu10_31 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_0 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_1 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_2 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_3 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_4 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_5 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_6 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_7 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_10 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_11 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_12 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_13 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_14 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_15 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_16 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_17 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_18 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_19 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_20 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_21 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_22 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_23 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_24 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_25 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_26 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_27 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_28 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_29 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_30 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu11_31 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_0 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_1 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_2 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_3 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_4 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_5 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_6 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_7 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_10 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_11 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_12 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_13 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_14 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_15 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_16 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_17 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_18 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_19 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_20 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_21 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_22 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_23 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_24 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_25 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_26 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_27 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_28 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_29 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_30 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu12_31 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_0 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_1 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_2 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_3 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_4 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_5 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_6 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_7 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_10 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_11 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_12 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_13 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_14 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_15 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_16 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_17 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_18 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_19 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_20 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_21 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_22 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_23 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_24 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_25 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_26 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_27 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_28 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_29 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_30 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu13_31 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_0 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_1 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_2 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu14_3 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_4 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_5 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_6 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_7 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_10 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_11 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_12 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_13 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_14 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_15 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_16 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_17 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_18 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_19 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_20 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_21 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_22 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_23 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_24 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_25 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_26 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_27 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_28 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_29 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu14_30 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu14_31 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_0 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_1 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_2 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu15_3 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_4 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_5 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_6 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_7 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_10 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_11 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_12 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_13 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_14 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_15 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_16 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_17 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_18 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_19 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_20 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_21 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_22 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_23 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_24 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_25 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_26 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_27 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_28 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_29 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu15_30 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu15_31 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu16_0 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu16_1 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu16_2 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu16_3 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu16_4 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu16_5 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu16_6 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu16_7 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu16_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu16_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu16_10 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu16_11 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu16_12 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu16_13 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu16_14 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu16_15 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu16_16 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu16_17 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu16_18 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu16_19 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu16_20 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu16_21 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu16_22 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu16_23 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu16_24 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu16_25 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
Xu16_26 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu16_27 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu16_28 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu16_29 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu16_30 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xu16_31 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring14 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring15 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring16 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring17 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring18 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring19 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring20 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring21 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring22 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring23 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring24 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring25 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring26 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring27 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring28 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring29 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring30 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring31 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring32 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring33 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring34 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring35 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring36 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring37 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring38 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring39 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring40 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring41 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring42 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring43 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring44 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring45 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring46 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring47 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring48 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring49 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring50 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring51 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring52 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring53 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring54 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring55 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring56 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring57 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring58 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring59 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring60 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring61 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring62 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring63 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring64 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring65 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring66 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring67 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring68 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring69 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring70 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring71 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring72 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring73 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring74 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring75 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring76 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring77 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring78 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring79 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring80 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring81 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring82 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring83 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring84 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring85 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring86 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring87 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring88 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring89 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring90 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring91 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring92 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring93 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring94 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring95 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring96 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring97 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring98 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring99 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring100 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
Xring101 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1
.ends cdac
