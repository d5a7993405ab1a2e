* one MIM unit
.subckt unit TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends unit
