soa check case with a device whose gate is not in the raw file
vdd     vdd   0     1.2
xa      a     ga    0     0     sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xc      a     gc    0     0     sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.end
