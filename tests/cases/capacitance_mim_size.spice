* a MIM unit without its length
.subckt no_length TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=2
.ends no_length
