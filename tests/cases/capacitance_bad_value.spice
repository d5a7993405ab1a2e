* a wiring capacitor with an unreadable value
.subckt bad TOP VSS
Cw0 TOP VSS 1.8x-16
.ends bad
