supply current of the comparator with its clock driver
* -------------------------------------------------------------------
* supply.sp  average VDD current over one conversion period
* -------------------------------------------------------------------

* parameters
* vdd comes from the corner, so the deck must not set it. One 200 ns
* period holds eight decisions in 15 ns bit cycles after the track and
* sample phases, and the input flips before each decision so that the
* SR latch toggles every time.
.param vstep   = 10m
.param trise   = 100p
.param tstart  = 30n
.param teval   = 12n
.param tcycle  = 15n
.param tperiod = 200n

* supplies
* The comparator and its clock driver share VDD; the load inverters of
* the logic have their own supply and are not counted.
vsup    VDD   0     {vdd}
vload   VDDL  0     {vdd}
vss     VSS   0     0

* inputs around the common mode
vcm     CM    0     {vdd/2}
vdiff   DIFF  0     pulse({vstep} {-vstep} {tstart - 2n} {trise} {trise} {tcycle - trise} {2 * tcycle})
einp    INP   CM    DIFF  0  0.5
einn    INN   CM    DIFF  0  -0.5

* clock driver, two lvt inverters from eight ideal pulses
vedge   EDGE  0     pwl(0 0
+                       {tstart - trise / 2} 0 {tstart + trise / 2} {vdd} {tstart + teval - trise / 2} {vdd} {tstart + teval + trise / 2} 0
+                       {tstart + 1 * tcycle - trise / 2} 0 {tstart + 1 * tcycle + trise / 2} {vdd} {tstart + 1 * tcycle + teval - trise / 2} {vdd} {tstart + 1 * tcycle + teval + trise / 2} 0
+                       {tstart + 2 * tcycle - trise / 2} 0 {tstart + 2 * tcycle + trise / 2} {vdd} {tstart + 2 * tcycle + teval - trise / 2} {vdd} {tstart + 2 * tcycle + teval + trise / 2} 0
+                       {tstart + 3 * tcycle - trise / 2} 0 {tstart + 3 * tcycle + trise / 2} {vdd} {tstart + 3 * tcycle + teval - trise / 2} {vdd} {tstart + 3 * tcycle + teval + trise / 2} 0
+                       {tstart + 4 * tcycle - trise / 2} 0 {tstart + 4 * tcycle + trise / 2} {vdd} {tstart + 4 * tcycle + teval - trise / 2} {vdd} {tstart + 4 * tcycle + teval + trise / 2} 0
+                       {tstart + 5 * tcycle - trise / 2} 0 {tstart + 5 * tcycle + trise / 2} {vdd} {tstart + 5 * tcycle + teval - trise / 2} {vdd} {tstart + 5 * tcycle + teval + trise / 2} 0
+                       {tstart + 6 * tcycle - trise / 2} 0 {tstart + 6 * tcycle + trise / 2} {vdd} {tstart + 6 * tcycle + teval - trise / 2} {vdd} {tstart + 6 * tcycle + teval + trise / 2} 0
+                       {tstart + 7 * tcycle - trise / 2} 0 {tstart + 7 * tcycle + trise / 2} {vdd} {tstart + 7 * tcycle + teval - trise / 2} {vdd} {tstart + 7 * tcycle + teval + trise / 2} 0)
xd1n    CLKD  EDGE  VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
xd1p    CLKD  EDGE  VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
xd2n    CLK   CLKD  VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
xd2p    CLK   CLKD  VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35

* device under test
xdut    INP INN CLK Q QB RDY VDD VSS comparator

* sar logic load
xqn     QL    Q     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xqp     QL    Q     VDDL  VDDL  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
xqbn    QBL   QB    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xqbp    QBL   QB    VDDL  VDDL  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
xrdyn   RDYL  RDY   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xrdyp   RDYL  RDY   VDDL  VDDL  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1

.tran 20p {tperiod}

* average current and decisions
* The eighth rise of RDY enters the figure at zero weight, so that a
* period with fewer decisions leaves no current figure.
.meas tran decisions  when v(RDY)={vdd/2} rise=8
.meas tran charge     integ i(vsup) from=0 to={tperiod}
.meas tran resting    avg i(vsup) from={tperiod - 20n} to={tperiod}
.meas tran current_ua param='-charge / tperiod * 1e6 + 0 * decisions'
.meas tran rest_ua    param='-resting * 1e6'

.control
set num_threads = 1
.endc

.end
