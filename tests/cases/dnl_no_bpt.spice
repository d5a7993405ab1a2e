* cdac without its termination port
.subckt cdac TOP CR_A CR_B BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 VSS
C7 TOP BP7 1.28p
C6 TOP BP6 640f
C5 TOP BP5 320f
C4 TOP BP4 160f
C3 TOP BP3 80f
C2 TOP BP2 40f
C1 TOP BP1 20f
C0 TOP BP0 10f
CT TOP VSS 10f
CR CR_B CR_A 1.28p
.ends cdac
