drive currents and gate capacitance of the inv devices
* -------------------------------------------------------------------
* gates_hand.sp  inv device figures for the FO4 hand estimate
* -------------------------------------------------------------------

* The devices are those of the inv cell; the test supplies the kit
* and vdd.

* supplies
vsup    VDD   0     {vdd}
vss     VSS   0     0

* drive currents, gate at the rail, drain at vdd and at vdd/2
vnf     NF    0     {vdd}
xnf     NF    VDD   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
vnh     NH    0     {vdd / 2}
xnh     NH    VDD   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
vpf     PF    0     0
xpf     PF    VSS   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
vph     PH    0     {vdd / 2}
xph     PH    VSS   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5

* gate capacitance in inversion
xng     VSS   VDD   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
xpg     VDD   VSS   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5

.control
set num_threads = 1
save all @m.xng.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xpg.msky130_fd_pr__pfet_01v8_lvt[cgg]
op
let i_n_full_ua = -i(vnf) * 1e6
let i_n_half_ua = -i(vnh) * 1e6
let i_p_full_ua = i(vpf) * 1e6
let i_p_half_ua = i(vph) * 1e6
let c_gate_ff   = (@m.xng.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xpg.msky130_fd_pr__pfet_01v8_lvt[cgg]) * 1e15
print i_n_full_ua i_n_half_ua i_p_full_ua i_p_half_ua
print c_gate_ff
.endc

.end
