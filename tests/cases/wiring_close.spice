* wiring_close: two control nets 0.01 fF apart
.subckt close P Q VSS
Xp  VSS P VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Xq  VSS Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Cw0 P VSS 10.00f
Cw1 Q VSS 10.01f
.ends close
