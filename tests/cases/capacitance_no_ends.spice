* subcircuit left open
.subckt open TOP VSS
C1 TOP VSS 1p
