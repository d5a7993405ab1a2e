decision time bench of the comparator
* -------------------------------------------------------------------
* decision.sp  comparator decision time after an opposite decision
* -------------------------------------------------------------------

* parameters
* Each decision follows an opposite one, so the SR latch must flip.
* The first follows a reset as long as the DC state, the second a
* reset of treset, the shortest that the reset devices are sized for.
* vdd and overdrive_mv come from the corner and the row, so the deck must
* not set them: a later .param of the same name would win.
.param overdrive    = {overdrive_mv * 1e-3}
.param trise        = 100p
.param treset       = 4n
.param teval        = 16n
.param tedge1       = 1n
.param tedge2       = {tedge1 + teval + treset}
.param tflip        = {tedge2 - treset / 2}
.param tstop        = {tedge2 + teval}

* supplies
* The load inverters have their own supply.
vsup    VDD   0     {vdd}
vload   VDDL  0     {vdd}
vss     VSS   0     0

* inputs around the common mode
* Positive, then negative, switched in the middle of the reset.
vcm     CM    0     {vdd/2}
vdiff   DIFF  0     pwl(0 {overdrive} {tflip} {overdrive} {tflip + trise} {-overdrive})
einp    INP   CM    DIFF  0  0.5
einn    INN   CM    DIFF  0  -0.5

* clock
vclk    CLK   0     pulse(0 {vdd} {tedge1 - trise / 2} {trise} {trise} {teval - trise} {teval + treset})

* previous decision
* The SR latch starts from the opposite of the first decision.
.ic v(Q)=0 v(QB)={vdd}

* device under test
xdut    INP INN CLK Q QB RDY VDD VSS comparator

* sar logic load
* One lvt inverter of the library's logic on each output.
xqn     QL    Q     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xqp     QL    Q     VDDL  VDDL  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
xqbn    QBL   QB    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xqbp    QBL   QB    VDDL  VDDL  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
xrdyn   RDYL  RDY   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xrdyp   RDYL  RDY   VDDL  VDDL  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1

* two decisions
.tran 10p {tstop}

* first decision, Q rises
* A wrong or missing decision leaves no crossing in the window, and
* the failed measure voids the run.
.meas tran clock_first   when v(CLK)={vdd/2} rise=1 from={tedge1 - trise} to={tedge1 + trise}
.meas tran q_rise        when v(Q)={vdd/2}   rise=1 from={tedge1} to={tedge1 + teval}
.meas tran qb_fall       when v(QB)={vdd/2}  fall=1 from={tedge1} to={tedge1 + teval}

* second decision, QB rises
.meas tran clock_second  when v(CLK)={vdd/2} rise=1 from={tedge2 - trise} to={tedge2 + trise}
.meas tran qb_rise       when v(QB)={vdd/2}  rise=1 from={tedge2} to={tedge2 + teval}
.meas tran q_fall        when v(Q)={vdd/2}   fall=1 from={tedge2} to={tedge2 + teval}

* slower of the two flips
.meas tran tdec_ns       param='max(min(q_rise, qb_fall) - clock_first, min(qb_rise, q_fall) - clock_second) * 1e9'

.control
* Batch mode runs the tran above once this block ends.
set num_threads = 1
.endc

.end
