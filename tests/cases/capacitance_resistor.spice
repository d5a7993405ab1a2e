* a resistor in a capacitance-only extraction
.subckt wired TOP VSS
C1 TOP VSS 1p
R1 TOP VSS 1k
.ends wired
