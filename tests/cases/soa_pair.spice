soa check case with one device of each kind and one in a subcircuit
.subckt follower in out vdd
xm      vdd  in  mid  0    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
r1      mid  out 1k
.ends follower

vdd     vdd  0   1.2
xa      a    ga  0    0    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xb      b    gb  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xf      gb   fo  vdd  follower
.end
