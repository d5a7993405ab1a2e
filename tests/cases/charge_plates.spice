* charge_plates.spice  plate parasitics of a stand-in array, values in fF
.subckt cdac TOP CR_A CR_B BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPT VSS
X0 TOP BP7 sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
C0 BP7 VSS 10f
C1 BP7 BP6 3f
C2 BP6 BP7 2f
C3 BP6 TOP 7f
C4 CR_A BP0 1.5f
C5 BPT VSS 0.25f
C6 TOP VSS 40f
.ends cdac
