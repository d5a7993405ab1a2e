* cells for soa_deck.spice
.subckt inverter a y vdd vss params: w=1
xn      y     a     vss   vss   sky130_fd_pr__nfet_01v8 w={w} l=0.15
xp      y     a     vdd   vdd   sky130_fd_pr__pfet_01v8_hvt w={2 * w} l=0.15
.ends inverter

* vdd is the global supply here
.subckt chain a y vss length=1
x1      a     mid   vdd   vss   inverter
x2      mid   y     vdd   vss   inverter w=2
r1      mid   0     1meg
.ends
