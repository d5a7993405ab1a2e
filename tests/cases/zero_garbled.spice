* top plate capacitor with its value spelled out
.subckt garbled TOP CR_A CR_B VSS
CR CR_A CR_B 1p
CT TOP VSS two_pf
.ends garbled
