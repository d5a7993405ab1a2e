soa check case with an instance of a subcircuit the deck does not define
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
vdd     vdd   0     1.2
xa      a     ga    0     0     sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xdut    a     b     vdd   0     comparator
.end
