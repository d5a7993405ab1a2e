* cdac cut short in the middle of a line
.subckt cdac TOP CR_A CR_B BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPT VSS
C7 TOP BP7 1.28p
C6 TOP BP6 640f
C5 TOP BP
