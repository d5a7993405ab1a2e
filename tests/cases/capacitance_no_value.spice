* a wiring capacitor without a value
.subckt bare TOP VSS
Cw0 TOP VSS
.ends bare
