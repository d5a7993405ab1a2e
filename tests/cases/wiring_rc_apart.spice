* wiring_rc_apart: two nets whose pieces share one base name
.subckt apart VSS
X0 VSS X.t0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X1 VSS X.t1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
R0 X.n0 X.t0 4.35
R1 X.n1 X.t1 4.35
C0 X.n0 VSS 1f
C1 X.n1 VSS 2f
.ends apart
