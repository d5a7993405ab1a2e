* cdac: written by matsar from the cell's schematic
.subckt cdac TOP CR_A CR_B BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPT VSS
Xu0_0 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xu0_1 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xu0_2 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xu0_3 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xu0_4 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu0_5 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu0_6 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu0_7 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu0_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu0_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu0_10 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu0_11 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu0_12 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu0_13 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu0_14 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu0_15 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu0_16 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu0_17 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu0_18 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu0_19 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu0_20 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xu0_21 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xu0_22 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xu0_23 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xu1_0 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xu1_1 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu1_2 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu1_3 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu1_4 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu1_5 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu1_6 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu1_7 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu1_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu1_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu1_10 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu1_11 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu1_12 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu1_13 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu1_14 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu1_15 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu1_16 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu1_17 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu1_18 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu1_19 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu1_20 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu1_21 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu1_22 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu1_23 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xu2_0 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xu2_1 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu2_2 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu2_3 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu2_4 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu2_5 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu2_6 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu2_7 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu2_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu2_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu2_10 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu2_11 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu2_12 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu2_13 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu2_14 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu2_15 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu2_16 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu2_17 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu2_18 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu2_19 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu2_20 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu2_21 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu2_22 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu2_23 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xu3_0 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu3_1 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu3_2 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu3_3 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu3_4 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu3_5 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu3_6 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu3_7 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu3_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu3_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu3_10 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu3_11 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu3_12 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu3_13 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu3_14 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu3_15 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu3_16 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu3_17 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu3_18 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu3_19 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu3_20 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu3_21 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu3_22 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu3_23 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_0 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_1 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_2 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_3 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_4 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_5 TOP BP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_6 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_7 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_10 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_11 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_12 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_13 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_14 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_15 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_16 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_17 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_18 TOP BP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_19 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_20 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_21 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_22 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu4_23 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_0 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_1 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_2 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_3 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_4 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_5 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_6 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_7 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_10 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_11 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_12 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_13 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_14 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_15 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_16 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_17 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_18 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_19 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_20 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_21 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_22 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu5_23 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_0 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_1 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_2 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_3 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_4 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_5 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_6 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_7 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_10 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_11 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_12 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_13 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_14 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_15 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_16 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_17 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_18 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_19 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_20 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_21 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_22 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu6_23 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_0 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_1 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_2 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_3 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_4 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_5 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_6 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_7 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_10 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_11 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_12 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_13 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_14 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_15 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_16 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_17 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_18 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_19 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_20 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_21 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_22 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu7_23 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_0 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_1 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_2 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_3 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_4 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_5 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_6 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_7 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_10 TOP BP1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_11 TOP BP0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_12 TOP BPT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_13 TOP BP1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_14 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_15 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_16 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_17 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_18 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_19 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_20 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_21 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_22 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu8_23 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_0 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_1 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_2 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_3 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_4 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_5 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_6 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_7 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_10 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_11 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_12 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_13 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_14 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_15 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_16 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_17 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_18 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_19 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_20 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_21 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_22 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu9_23 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_0 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_1 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_2 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_3 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_4 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_5 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_6 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_7 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_10 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_11 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_12 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_13 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_14 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_15 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_16 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_17 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_18 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_19 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_20 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_21 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_22 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu10_23 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_0 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_1 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_2 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_3 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_4 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_5 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_6 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_7 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_10 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_11 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_12 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_13 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_14 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_15 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_16 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_17 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_18 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_19 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_20 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_21 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_22 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu11_23 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_0 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_1 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_2 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_3 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_4 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_5 TOP BP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_6 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_7 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_10 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_11 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_12 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_13 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_14 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_15 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_16 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_17 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_18 TOP BP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_19 TOP BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_20 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_21 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_22 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu12_23 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_0 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_1 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_2 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_3 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_4 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_5 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_6 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_7 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_10 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_11 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_12 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_13 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_14 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_15 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_16 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_17 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_18 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_19 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_20 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_21 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_22 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu13_23 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu14_0 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xu14_1 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu14_2 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu14_3 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu14_4 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu14_5 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu14_6 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu14_7 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu14_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu14_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu14_10 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu14_11 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu14_12 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu14_13 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu14_14 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu14_15 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu14_16 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu14_17 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu14_18 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu14_19 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu14_20 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu14_21 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu14_22 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu14_23 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xu15_0 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xu15_1 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu15_2 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu15_3 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu15_4 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu15_5 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu15_6 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu15_7 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu15_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu15_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu15_10 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu15_11 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu15_12 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu15_13 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu15_14 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu15_15 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu15_16 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu15_17 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu15_18 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu15_19 TOP BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu15_20 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu15_21 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu15_22 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu15_23 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xu16_0 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xu16_1 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xu16_2 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xu16_3 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xu16_4 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu16_5 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu16_6 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu16_7 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu16_8 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu16_9 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu16_10 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu16_11 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu16_12 TOP BP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu16_13 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu16_14 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu16_15 CR_B CR_A sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu16_16 TOP BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu16_17 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu16_18 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu16_19 TOP BP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xu16_20 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xu16_21 CR_B CR_B sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xu16_22 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xu16_23 TOP TOP sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring14 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring15 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring16 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring17 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring18 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring19 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring20 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring21 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring22 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring23 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring24 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring25 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring26 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring27 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring28 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring29 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring30 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring31 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring32 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring33 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring34 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring35 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring36 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring37 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring38 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring39 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring40 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring41 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring42 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring43 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring44 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring45 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring46 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring47 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring48 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring49 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring50 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring51 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring52 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring53 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring54 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring55 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring56 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring57 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring58 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring59 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring60 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring61 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring62 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring63 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring64 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring65 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring66 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring67 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring68 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring69 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring70 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring71 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring72 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring73 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring74 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring75 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring76 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring77 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring78 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring79 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring80 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring81 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring82 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring83 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring84 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
Xring85 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=1.5
.ends cdac
