* wiring_unknown_model: a kit resistor instance
.subckt model A B VSS
X0  VSS A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X1  A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends model
