* a MOSFET with three nodes
.subckt short_mos TOP VSS
C1 TOP VSS 1p
XM1 TOP TOP VSS sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
.ends short_mos
