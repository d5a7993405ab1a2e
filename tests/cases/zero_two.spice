* residue capacitor and top plate
.subckt two TOP CR_A CR_B VSS
CR CR_A CR_B 1p
CT TOP VSS 2p
.ends two
