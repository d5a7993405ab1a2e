soa check case with no MOS device
vdd     vdd   0     1.2
r1      vdd   top   10k
c1      top   0     100f
xcap    top   0     sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.end
