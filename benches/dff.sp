captures, clear, set and timing of the dffr and dffs flip-flops
* -------------------------------------------------------------------
* dff.sp  captures and timing of the flip-flops
* -------------------------------------------------------------------

* parameters
* vdd comes from the corner, so the deck must not set it. CK rises every
* 10 ns from tedge_a. Its first three edges (A, B and C) serve the setup
* and hold searches and the next 16 the pattern, in which D changes a
* quarter period after each edge and Q is read three quarters of a
* period after it.
.param trise      = 100p
.param tperiod    = 10n
.param tedge_a    = 2n
.param tedge_b    = {tedge_a + tperiod}
.param tedge_c    = {tedge_a + 2 * tperiod}
.param tsearch    = {tedge_a + 2.8 * tperiod}
.param tfirst     = {tedge_a + 3 * tperiod}
.param tdata      = {tfirst + tperiod / 4}
.param tpattern   = {tfirst + 15.8 * tperiod}

* timing edges
* A captures 0, B must capture 1 and C must capture 0. D rises at
* rise_at and falls at fall_at, half a period from the edges until a
* search moves them. The hold search also sets again to 1, so that D
* rises at again_at for C to hold the 0 against.
.param rise_at    = {tedge_b - tperiod / 2}
.param fall_at    = {tedge_c - tperiod / 2}
.param again_at   = {tedge_c + tperiod / 2}
.param again      = 0

* clear and set
* The clear comes while CK is low and idle, after pattern edge 8. The set
* starts after the read of pattern edge 11 and holds SN low over edge 12,
* where D is 0, so that the set must win over the capture.
.param clear_edge = 8
.param set_edge   = 12
.param tclear     = {tfirst + clear_edge * tperiod + 0.6 * tperiod}
.param tclear_end = {tclear + tperiod / 10}
.param tset       = {tfirst + set_edge * tperiod - 0.15 * tperiod}
.param tset_end   = {tfirst + set_edge * tperiod + 0.2 * tperiod}

* supplies
vsup    VDD   0     {vdd}
vss     VSS   0     0

* clock
vck     CK    0     pulse(0 {vdd} {tedge_a - trise / 2} {trise} {trise} {tperiod / 2 - trise} {tperiod})

* data
* The pattern's D for its edges 0 to 15 is 0 1 1 0 0 1 0 1 1 1 0 0 0 0 1 0.
vd      D     0     pwl(0 0
+                       {rise_at - trise / 2} 0                 {rise_at + trise / 2} {vdd}
+                       {fall_at - trise / 2} {vdd}             {fall_at + trise / 2} 0
+                       {again_at - trise / 2} 0                {again_at + trise / 2} {again * vdd}
+                       {tsearch - trise / 2} {again * vdd}     {tsearch + trise / 2} 0
+                       {tdata + 0 * tperiod - trise / 2} 0     {tdata + 0 * tperiod + trise / 2} {vdd}
+                       {tdata + 2 * tperiod - trise / 2} {vdd} {tdata + 2 * tperiod + trise / 2} 0
+                       {tdata + 4 * tperiod - trise / 2} 0     {tdata + 4 * tperiod + trise / 2} {vdd}
+                       {tdata + 5 * tperiod - trise / 2} {vdd} {tdata + 5 * tperiod + trise / 2} 0
+                       {tdata + 6 * tperiod - trise / 2} 0     {tdata + 6 * tperiod + trise / 2} {vdd}
+                       {tdata + 9 * tperiod - trise / 2} {vdd} {tdata + 9 * tperiod + trise / 2} 0
+                       {tdata + 13 * tperiod - trise / 2} 0    {tdata + 13 * tperiod + trise / 2} {vdd}
+                       {tdata + 14 * tperiod - trise / 2} {vdd} {tdata + 14 * tperiod + trise / 2} 0)

* clear and set pulses
vrn     RN    0     pwl(0 {vdd} {tclear - trise / 2} {vdd} {tclear + trise / 2} 0
+                       {tclear_end - trise / 2} 0 {tclear_end + trise / 2} {vdd})
vsn     SN    0     pwl(0 {vdd} {tset - trise / 2} {vdd} {tset + trise / 2} 0
+                       {tset_end - trise / 2} 0 {tset_end + trise / 2} {vdd})

* devices under test
xdffr   D     CK    RN    QR    VDD   VSS   dffr
xdffs   D     CK    SN    QS    VDD   VSS   dffs

* loads
xloadr  QR    QRB   VDD   VSS   inv
xloads  QS    QSB   VDD   VSS   inv

* A 50 ps largest step gave clock to Q within 2 ps of a 10 ps step in a
* quarter of the time.
.tran 50p {tpattern} 0 50p

* times and settings for the control block
.csparam supply      = {vdd}
.csparam period      = {tperiod}
.csparam first       = {tfirst}
.csparam cleared     = {clear_edge}
.csparam set_at      = {set_edge}
.csparam clear_start = {tclear}
.csparam clear_stop  = {tclear_end}
.csparam set_start   = {tset}
.csparam set_stop    = {tset_end}
.csparam edge_b      = {tedge_b}
.csparam edge_c      = {tedge_c}
.csparam search_stop = {tsearch}

.control
set num_threads = 1

* working vectors
* Vectors made before the first run live in the constant plot and so
* outlive the plot of each run. Those that a measure writes are made
* after each run instead, in its own plot.
let half        = supply / 2
let band        = supply / 10
let edges       = 16
let errors      = 0
let checks      = 0
let edge        = 0
let read_at     = 0
let dffr_wanted = 0
let dffs_wanted = 0
let clear_q     = 0
let set_q       = 0
let read_b      = edge_b + 0.75 * period
let read_c      = edge_c + 0.75 * period
let nominal     = vector(4)
let delay       = vector(4)
let slot        = 0
let passed      = 0
let trial       = 0
let steps       = 10
let phase       = 0
let low         = 0
let high        = 0
let middle      = 0
let found       = 0
let found_ns    = 0
let margin      = 0
let data_rise   = 0
let data_fall   = 0
let data_again  = 0
let result      = vector(2)
let range_low   = vector(2)
let range_high  = vector(2)

* search ranges, setup then hold
let range_low[0]  = -1n
let range_high[0] = 4n
let range_low[1]  = -1n
let range_high[1] = 2n

* -------------------------------------------------------------------
* Pattern
* -------------------------------------------------------------------
run

* Each measure starts from a value that no node reaches, so a measure
* that fails leaves that value behind and stops the run.
let k = 0
while k < edges
  let edge    = first + k * period
  let read_at = edge + 0.75 * period
  let data    = -99
  let dffr_q  = -99
  let dffs_q  = -99
  meas tran data   find v(D)  at=$&edge
  meas tran dffr_q find v(QR) at=$&read_at
  meas tran dffs_q find v(QS) at=$&read_at
  if data < -1 | dffr_q < -1 | dffs_q < -1
    echo "dff pattern read after edge $&k failed: no dff_errors figure"
    quit 1
  end

  * expected Q
  * Q follows D at the edge, except after the clear and over the set.
  let dffr_wanted = data gt half
  let dffs_wanted = data gt half
  if k = cleared
    let dffr_wanted = 0
  end
  if k = set_at
    let dffs_wanted = 1
  end

  if abs(dffr_q - dffr_wanted * supply) > band
    echo "dffr after pattern edge $&k reads $&dffr_q V, expected $&dffr_wanted"
    let errors = errors + 1
  end
  if abs(dffs_q - dffs_wanted * supply) > band
    echo "dffs after pattern edge $&k reads $&dffs_q V, expected $&dffs_wanted"
    let errors = errors + 1
  end
  let checks = checks + 2
  let k = k + 1
end

* clear and set delays
let clear_in  = -99
let clear_out = -99
let set_in    = -99
let set_out   = -99
meas tran clear_in  when v(RN)=$&half fall=1
meas tran clear_out when v(QR)=$&half fall=1 from=$&clear_start to=$&clear_stop
meas tran set_in    when v(SN)=$&half fall=1
meas tran set_out   when v(QS)=$&half rise=1 from=$&set_start to=$&set_stop
if clear_in < 0 | clear_out < 0 | set_in < 0 | set_out < 0
  echo "dff clear or set moved no Q: no clear_q_ns or set_q_ns figure"
  quit 1
end
let clear_q = clear_out - clear_in
let set_q   = set_out - set_in

* -------------------------------------------------------------------
* Setup and hold
* -------------------------------------------------------------------
* Trial 0 reads edges B and C of the pattern run, with D half a period
* from each, for the nominal clock to Q. Trials 1 to steps halve the
* setup range (D moved before B and C) and the next steps halve the hold
* range (D moved after them). A trial passes when both cells capture 1 at
* B and 0 at C, each Q within a tenth of the supply of its rail at the
* read, and every clock to Q at most 10 % above its nominal value.
while trial <= 2 * steps
  if trial > 0
    let phase = floor((trial - 1) / steps)
    if trial = phase * steps + 1
      let low  = range_low[phase]
      let high = range_high[phase]
    end
    let middle = (low + high) / 2
    if phase = 0
      let data_rise  = edge_b - middle
      let data_fall  = edge_c - middle
      let data_again = edge_c + period / 2
      alterparam again = 0
    else
      let data_rise  = edge_b - period / 2
      let data_fall  = edge_b + middle
      let data_again = edge_c + middle
      alterparam again = 1
    end
    alterparam rise_at = $&data_rise
    alterparam fall_at = $&data_fall
    alterparam again_at = $&data_again
    reset
    tran 50p $&search_stop 0 50p
  end

  * captures and clock to Q at B and C
  let clock_b = -99
  let clock_c = -99
  meas tran clock_b when v(CK)=$&half rise=2
  meas tran clock_c when v(CK)=$&half rise=3
  if clock_b < 0 | clock_c < 0
    echo "dff timing clock edges missing: no timing figures"
    quit 1
  end
  let passed = 1
  let slot   = 0
  foreach out QR QS
    let after_b = -99
    let after_c = -99
    meas tran after_b find v($out) at=$&read_b
    meas tran after_c find v($out) at=$&read_c
    if after_b < -1 | after_c < -1
      echo "dff timing read of $out failed: no timing figures"
      quit 1
    end
    if abs(after_b - supply) > band | abs(after_c) > band
      let passed = 0
    else
      * Q was low before B and high before C, so each level read here
      * has its edge in the window.
      let rise_time = -99
      let fall_time = -99
      meas tran rise_time when v($out)=$&half rise=1 from=$&clock_b to=$&read_b
      meas tran fall_time when v($out)=$&half fall=1 from=$&clock_c to=$&read_c
      if rise_time < 0 | fall_time < 0
        echo "dff timing: $out reached its level without its edge: no timing figures"
        quit 1
      end
      let delay[slot]     = rise_time - clock_b
      let delay[slot + 1] = fall_time - clock_c
    end
    let slot = slot + 2
  end

  * nominal values and bisection
  if trial = 0
    if passed = 0
      echo "dff captures with D half a period from the edges failed: no timing figures"
      quit 1
    end
    let nominal = delay
  else
    if passed = 1
      if vecmax(delay - 1.1 * nominal) > 0
        let passed = 0
      end
    end
    if passed = 1
      let high = middle
    else
      let low = middle
    end
  end

  * end of each search
  * A result within one final step of either end of the range lies
  * outside it, so the run stops without a figure.
  if trial > 0 & trial = (phase + 1) * steps
    let found    = (low + high) / 2
    let found_ns = found * 1e9
    let margin   = (range_high[phase] - range_low[phase]) / 2^steps
    if found < range_low[phase] + margin | found > range_high[phase] - margin
      if phase = 0
        echo "dff setup search ended at the range end ($&found_ns ns): no setup_ns figure"
      else
        echo "dff hold search ended at the range end ($&found_ns ns): no hold_ns figure"
      end
      quit 1
    end
    let result[phase] = found
  end
  let trial = trial + 1
end

* -------------------------------------------------------------------
* Results
* -------------------------------------------------------------------
if checks <> 2 * edges
  echo "dff pattern made $&checks of its reads: no dff_errors figure"
  quit 1
end
let dff_errors = errors
let clk_q_ns   = vecmax(nominal) * 1e9
let clear_q_ns = clear_q * 1e9
let set_q_ns   = set_q * 1e9
let setup_ns   = result[0] * 1e9
let hold_ns    = result[1] * 1e9
print dff_errors
print clk_q_ns clear_q_ns set_q_ns
print setup_ns hold_ns
.endc

.end
