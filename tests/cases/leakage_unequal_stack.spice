* leakage_unequal_stack: a 1 um and a 4 um PMOS in series, both ways round
.subckt leakage_unequal_stack IN OUTA OUTB VDDA VDDB VSS
Xa_t  OUTA IN   MIDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xa_b  MIDA IN   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xa_n  OUTA IN   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xb_t  OUTB IN   MIDB VDDB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xb_b  MIDB IN   VDDB VDDB sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xb_n  OUTB IN   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends leakage_unequal_stack
