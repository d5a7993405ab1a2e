* wiring_rc: nets split into pieces by resistance extraction
.subckt rc CK VDD VSS
X0  OUT   CK.t0  VSS.t0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X1  OUT   CK.t1  VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X2  OUT   VDD.t1 VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
R0  CK    CK.n0  10.5
R1  CK.n0 CK.t0  4.35
R2  CK.n0 CK.t1  4.35
R3  VDD   VDD.t1 2.2
R4  VSS   VSS.t0 1.1
C0  CK    VSS    1f
C1  CK.n0 VSS    2f $ **FLOATING
C2  CK.t1 VDD    0.5f
C3  OUT   VSS    3f
.ends
