offset bench of the comparator
* -------------------------------------------------------------------
* offset.sp  comparator offset by bisection
* -------------------------------------------------------------------

* parameters
* vdd comes from the corner and the row, so the deck must not set it.
.param vdiff   = 0
.param tedge   = 1n
.param trise   = 100p
.param tstop   = 40n

* supplies
vsup    VDD  0    {vdd}
vss     VSS  0    0

* inputs around the common mode
vcm     CM   0    {vdd/2}
vinp    INP  CM   {vdiff/2}
vinn    INN  CM   {-vdiff/2}

* clock
* Low for reset until tedge, then high for one decision.
vclk    CLK  0    pulse(0 {vdd} {tedge} {trise} {trise} 1u 2u)

* device under test
xdut    INP INN CLK Q QB RDY VDD VSS comparator

* sar logic load
* One lvt inverter of the library's logic on each output.
xqn     QL    Q     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xqp     QL    Q     VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
xqbn    QBL   QB    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xqbp    QBL   QB    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
xrdyn   RDYL  RDY   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xrdyp   RDYL  RDY   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1

* decision
* A step limit of 100 ps gave the same 40 trip points as 10 ps, each within
* one final search step, in a quarter of the time.
.tran 100p {tstop}

.control
set num_threads = 1

* search range
* Control variables outlive the plot of each run.
set low    = -0.3
set high   = 0.3
let steps  = 14
let step   = 0

* bisection
* Q high means INP - INN lies above the trip point.
while step < steps
  let middle = ($low + $high) / 2
  alterparam vdiff = $&middle
  reset
  run
  let last = length(time) - 1
  * A step whose ready output stayed low made no decision, and its
  * reading would only repeat the latch's start state.
  if v(RDY)[last] < v(VDD)[last] / 2
    echo "offset step at $&middle V made no decision: no offset figure"
    quit 1
  end
  if v(Q)[last] > v(QB)[last]
    set high = "$&middle"
  else
    set low = "$&middle"
  end
  let step = step + 1
end

* result
* A trip point within one final step of either end lies outside the
* range, so the run stops without a figure and ngspice exits non-zero.
let result    = ($low + $high) / 2
let margin    = 0.3 - 0.6 / 2^steps
let result_mv = result * 1000
if abs(result) < margin
  echo "offset_mv = $&result_mv"
else
  echo "offset search ended at the range end ($&result_mv mV): no offset figure"
  quit 1
end
.endc

.end
