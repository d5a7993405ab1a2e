* three plates, one internal node and a MOSFET
.subckt three TOP A VSS
C1 TOP A 1p
C2 TOP VSS 2p
C3 A VSS 0.5p
C4 A mid 0.3p
C5 mid VSS
+ 0.6p
XM1 A TOP VSS VSS sky130_fd_pr__nfet_01v8_lvt
+ w=1 l=0.35
.ends three
.end
