* residue capacitor, top plate and a load on plate B
.subckt loaded TOP CR_A CR_B VSS
CR CR_A CR_B 1p
CT TOP VSS 2p
CB CR_B VSS 0.5p
.ends loaded
