* cdac of ideal capacitors, 10 fF units, 80 fF more on TOP
.subckt cdac TOP CR_A CR_B BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPT VSS
C7 TOP BP7 1.28p
C6 TOP BP6 640f
C5 TOP BP5 320f
C4 TOP BP4 160f
C3 TOP BP3 80f
C2 TOP BP2 40f
C1 TOP BP1 20f
C0 TOP BP0 10f
CT TOP BPT 10f
CR CR_B CR_A 1.28p
Cw0 TOP VSS 77f
Cw1 TOP CR_A 3e-15
Cw2 BP7 VSS 100f
Cw3 CR_A VSS 20f
Cw4 CR_B VSS 5f
XM0 BP0 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends cdac
