* a MIM unit with three nodes
.subckt three_nodes TOP BOT VSS
X0 TOP BOT VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends three_nodes
