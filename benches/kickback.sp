kickback of the comparator onto its sources
* -------------------------------------------------------------------
* kickback.sp  input disturbance of one decision and reset
* -------------------------------------------------------------------

* parameters
* vdd comes from the corner, so the deck must not set it. The sources
* are the array's top plate (INP) and the residue plate B (INN).
.param ctop    = 2.4p
.param cb      = 1.2p
.param vstep   = 5m
.param trise   = 100p
.param tedge   = 2n
.param teval   = 5n
.param treset  = 5n
.param tstop   = {tedge + teval + treset}

* supplies
vsup    VDD   0     {vdd}
vss     VSS   0     0

* floating sources, set once at the common mode
* Each plate starts vstep/2 off the common mode and then floats.
ctop    INP   0     {ctop}
cb      INN   0     {cb}
.ic v(INP)={vdd/2 + vstep/2} v(INN)={vdd/2 - vstep/2}

* one decision and one reset
vclk    CLK   0     pulse(0 {vdd} {tedge} {trise} {trise} {teval} 1u)

* device under test
xdut    INP INN CLK Q QB RDY VDD VSS comparator

* sar logic load
xqn     QL    Q     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xqp     QL    Q     VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
xqbn    QBL   QB    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xqbp    QBL   QB    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
xrdyn   RDYL  RDY   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xrdyp   RDYL  RDY   VDDL  VDDL  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
vload   VDDL  0     {vdd}

.tran 5p {tstop}

* differential input before, over evaluation and after reset
.meas tran before        find par('v(INP) - v(INN)') at={tedge - 0.1n}
.meas tran highest       max  par('v(INP) - v(INN)') from={tedge} to={tedge + teval}
.meas tran lowest        min  par('v(INP) - v(INN)') from={tedge} to={tedge + teval}
.meas tran after         find par('v(INP) - v(INN)') at={tstop - 0.1n}
.meas tran top_end       find v(INP) at={tstop - 0.1n}
.meas tran b_end         find v(INN) at={tstop - 0.1n}
.meas tran tail_start_mv find par('v(xdut.tail) * 1e3') at={tedge - 0.1n}
.meas tran kick_peak_uv  param='max(abs(highest - before), abs(lowest - before)) * 1e6'
.meas tran kick_cycle_uv param='(after - before) * 1e6'
.meas tran top_step_uv   param='(top_end - vdd / 2 - vstep / 2) * 1e6'
.meas tran b_step_uv     param='(b_end - vdd / 2 + vstep / 2) * 1e6'

.control
set num_threads = 1
.endc

.end
