hysteresis bench of the comparator
* -------------------------------------------------------------------
* hysteresis.sp  trip point after a high and after a low decision
* -------------------------------------------------------------------

* parameters
* vdd comes from the corner and the row, so the deck must not set it.
* The forced decision lasts as long as the comparator's share of a bit
* cycle with the logic after it, then a 1.5 ns reset, the shortest that
* the SAR logic may give, precedes the test.
.param vdiff   = 0
.param vforce  = 0.1
.param trise   = 100p
.param tedge1  = 1n
.param tforce  = 12n
.param treset  = 1.5n
.param tedge2  = {tedge1 + tforce + treset}
.param tswitch = {tedge1 + tforce + treset / 2}
.param ttest   = 60n
.param tstop   = {tedge2 + ttest}

* supplies
vsup    VDD   0     {vdd}
vss     VSS   0     0

* inputs around the common mode
* The forced input holds through the first decision and changes to the
* test input in the middle of the reset.
vcm     CM    0     {vdd/2}
vdiff   DIFF  0     pwl(0 {vforce} {tswitch} {vforce} {tswitch + trise} {vdiff})
einp    INP   CM    DIFF  0  0.5
einn    INN   CM    DIFF  0  -0.5

* clock
vclk    CLK   0     pwl(0 0 {tedge1 - trise / 2} 0 {tedge1 + trise / 2} {vdd}
+                       {tedge2 - treset - trise / 2} {vdd} {tedge2 - treset + trise / 2} 0
+                       {tedge2 - trise / 2} 0 {tedge2 + trise / 2} {vdd})

* device under test
xdut    INP INN CLK Q QB RDY VDD VSS comparator

* sar logic load
xqn     QL    Q     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xqp     QL    Q     VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
xqbn    QBL   QB    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xqbp    QBL   QB    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
xrdyn   RDYL  RDY   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xrdyp   RDYL  RDY   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1

.tran 100p {tstop}

* times and settings for the control block
.csparam force     = {vforce}
.csparam force_end = {tedge2 - treset - trise}
.csparam test_edge = {tedge2}
.csparam test_end  = {tstop - trise}

.control
set num_threads = 1

* search settings
* The forced decisions are +vforce and -vforce. The search spans
* +-range around zero in a fixed number of halvings.
let range    = 0.02
let steps    = 14
let strength = force
let beyond   = vector(2)
let beyond[0] = 1m
let beyond[1] = 0.1m

* working vectors
* Vectors made before the first run live in the constant plot and so
* outlive the plot of each run; every one is made here for that reason.
let trip    = vector(2)
let slowest = vector(2) * 0
let side    = 0
let sign    = 0
let low     = 0
let high    = 0
let step    = 0
let middle  = 0
let forced  = 0
let found   = 0
let margin  = 0
let found_mv = 0
let half    = 0
let level   = 0
let input   = 0
let taken   = 0

* two searches, after a high and after a low decision
while side < 2
  let sign = 1 - 2 * side
  let low  = 0 - range
  let high = range
  let step = 0
  while step < steps
    let middle = (low + high) / 2
    let forced = sign * strength
    alterparam vdiff = $&middle
    alterparam vforce = $&forced
    reset
    run

    * Each forced decision must have decided as forced, and each test
    * decision must have decided at all; a reading without a decision
    * would only repeat the SR latch's last state.
    meas tran rdy_force find v(RDY) at=$&force_end
    meas tran q_force   find v(Q) at=$&force_end
    meas tran qb_force  find v(QB) at=$&force_end
    meas tran rdy_test  find v(RDY) at=$&test_end
    meas tran q_test    find v(Q) at=$&test_end
    meas tran qb_test   find v(QB) at=$&test_end
    let half = v(VDD)[0] / 2
    if rdy_force < half
      echo "hysteresis forced decision at $&forced V made no decision: no memory figure"
      quit 1
    end
    if (q_force - qb_force) * sign < 0
      echo "hysteresis forced decision at $&forced V went the wrong way: no memory figure"
      quit 1
    end
    if rdy_test < half
      echo "hysteresis step at $&middle V made no decision: no memory figure"
      quit 1
    end
    if q_test > qb_test
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end

  * A trip point within one final step of either end lies outside the
  * range, so the run stops without a figure.
  let found  = (low + high) / 2
  let margin = range - 2 * range / 2^steps
  let found_mv = found * 1000
  if abs(found) >= margin
    echo "hysteresis search ended at the range end ($&found_mv mV): no memory figure"
    quit 1
  end
  let trip[side] = found
  let side = side + 1
end

* decision time just beyond each trip point
* The test input lies beyond the trip point against the forced decision,
* so the SR latch must flip; the slower side of each overdrive is kept.
while level < 2
  let side = 0
  while side < 2
    let sign   = 1 - 2 * side
    let forced = sign * strength
    let input  = trip[side] - sign * beyond[level]
    alterparam vdiff = $&input
    alterparam vforce = $&forced
    reset
    run
    let half = v(VDD)[0] / 2
    meas tran clock_edge when v(CLK)=$&half rise=2
    if side = 0
      meas tran first_out  when v(QB)=$&half rise=1 from=$&test_edge
      meas tran second_out when v(Q)=$&half fall=1 from=$&test_edge
    else
      meas tran first_out  when v(Q)=$&half rise=1 from=$&test_edge
      meas tran second_out when v(QB)=$&half fall=1 from=$&test_edge
    end
    let taken = first_out - clock_edge
    if second_out - clock_edge < taken
      let taken = second_out - clock_edge
    end
    if taken > slowest[level]
      let slowest[level] = taken
    end
    let side = side + 1
  end
  let level = level + 1
end

* result
let after_high_mv = trip[0] * 1000
let after_low_mv  = trip[1] * 1000
let memory_uv     = abs(trip[0] - trip[1]) * 1e6
let tdec_1mv_ns   = slowest[0] * 1e9
let tdec_100uv_ns = slowest[1] * 1e9
echo "trip_high_mv = $&after_high_mv"
echo "trip_low_mv = $&after_low_mv"
echo "tdec_1mv_ns = $&tdec_1mv_ns"
echo "tdec_100uv_ns = $&tdec_100uv_ns"
echo "memory_uv = $&memory_uv"
.endc

.end
