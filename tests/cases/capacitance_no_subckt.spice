* elements without a subcircuit
C1 TOP VSS 1p
