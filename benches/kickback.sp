kickback of the comparator onto its floating sources
* -------------------------------------------------------------------
* kickback.sp  drift of TOP minus B over nine decisions
* -------------------------------------------------------------------

* parameters
* vdd comes from the corner and the row, so the deck must not set it.
* The sources are the array's top plate (INP) and the residue plate B
* (INN), floating at the common mode. Each decision lasts as long as the
* comparator's share of a bit cycle with the logic after it, and each
* reset is the shortest that the SAR logic may give.
* ctop and cb are C_T and C_R + C_B of the extracted array as the dnl
* bench prints them at tt (2.0 um unit, 128 residue units).
.param ctop    = 2.598p
.param cb      = 1.308p
.param vstep   = 20m
.param trise   = 100p
.param tcal    = 1n
.param tedge   = 4n
.param teval   = 12n
.param treset  = 1.5n
.param tcycle  = {teval + treset}
.param tstop   = {tedge + 9 * tcycle}

* supplies
vsup    VDD   0     {vdd}
vss     VSS   0     0

* all-high pattern
* TOP starts vstep above B and every decision is high.
ctop1   INP1  0     {ctop}
cb1     INN1  0     {cb}

* alternating pattern
* The top plate's bottom terminal BOT steps by -2 vstep in the reset
* before each low decision, as a DAC group would. A step of the same size
* in the long reset, undone before the first decision, gives the share
* of BOT that reaches TOP, so that the programmed steps can be taken out
* of the drift.
ctop2   INP2  BOT   {ctop}
cb2     INN2  0     {cb}
vbot    BOT   0     pwl(0 0 {tcal} 0 {tcal + trise} {-2 * vstep} {tcal + 1n} {-2 * vstep} {tcal + 1n + trise} 0
+                       {tedge + 1 * tcycle - treset / 2} 0 {tedge + 1 * tcycle - treset / 2 + trise} {-2 * vstep}
+                       {tedge + 2 * tcycle - treset / 2} {-2 * vstep} {tedge + 2 * tcycle - treset / 2 + trise} 0
+                       {tedge + 3 * tcycle - treset / 2} 0 {tedge + 3 * tcycle - treset / 2 + trise} {-2 * vstep}
+                       {tedge + 4 * tcycle - treset / 2} {-2 * vstep} {tedge + 4 * tcycle - treset / 2 + trise} 0
+                       {tedge + 5 * tcycle - treset / 2} 0 {tedge + 5 * tcycle - treset / 2 + trise} {-2 * vstep}
+                       {tedge + 6 * tcycle - treset / 2} {-2 * vstep} {tedge + 6 * tcycle - treset / 2 + trise} 0
+                       {tedge + 7 * tcycle - treset / 2} 0 {tedge + 7 * tcycle - treset / 2 + trise} {-2 * vstep}
+                       {tedge + 8 * tcycle - treset / 2} {-2 * vstep} {tedge + 8 * tcycle - treset / 2 + trise} 0
+                       {tedge + 9 * tcycle - treset / 2} 0 {tedge + 9 * tcycle - treset / 2 + trise} {-2 * vstep})

* starting charge
.ic v(INP1)={vdd/2 + vstep/2} v(INN1)={vdd/2 - vstep/2} v(INP2)={vdd/2 + vstep/2} v(INN2)={vdd/2 - vstep/2}

* clock, nine decisions
vclk    CLK   0     pulse(0 {vdd} {tedge - trise / 2} {trise} {trise} {teval - trise} {tcycle})

* devices under test
xdut1   INP1 INN1 CLK Q1 QB1 RDY1 VDD VSS comparator
xdut2   INP2 INN2 CLK Q2 QB2 RDY2 VDD VSS comparator

* sar logic load
xq1n    QL1   Q1    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xq1p    QL1   Q1    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
xqb1n   QBL1  QB1   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xqb1p   QBL1  QB1   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
xq2n    QL2   Q2    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xq2p    QL2   Q2    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1
xqb2n   QBL2  QB2   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xqb2p   QBL2  QB2   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1

.tran 10p {tstop}

* times for the control block
.csparam cal_before = {tcal - trise}
.csparam cal_after  = {tcal + 1n - trise}
.csparam first_edge = {tedge - trise}
.csparam first_end  = {tedge + teval}
.csparam eval_end   = {tedge + teval - trise}
.csparam cycle      = {tcycle}

.control
set num_threads = 1
run

* share of a BOT step that reaches TOP, in reset
meas tran top_cal0 find v(INP2) at=$&cal_before
meas tran top_cal1 find v(INP2) at=$&cal_after
meas tran bot_cal0 find v(BOT)  at=$&cal_before
meas tran bot_cal1 find v(BOT)  at=$&cal_after
let share = (top_cal1 - top_cal0) / (bot_cal1 - bot_cal0)

* peak during the first decision of the all-high pattern
let diff1 = v(INP1) - v(INN1)
let diff2 = v(INP2) - v(INN2)
meas tran before1 find diff1 at=$&first_edge
meas tran before2 find diff2 at=$&first_edge
meas tran bot_first find v(BOT) at=$&first_edge
meas tran highest max diff1 from=$&first_edge to=$&first_end
meas tran lowest  min diff1 from=$&first_edge to=$&first_end
let peak = highest - before1
if abs(lowest - before1) > abs(peak)
  let peak = lowest - before1
end

* drift after each reset
* Every decision is checked too: one that went the other way would make
* the drift of another pattern, and Q alone would hold a decision that
* was never made, so RDY is read at the end of each evaluation.
let worst1 = 0
let worst2 = 0
let half   = v(VDD)[0] / 2
let index  = 1
while index <= 9
  let at_end = first_edge + index * cycle
  meas tran after1 find diff1 at=$&at_end
  meas tran after2 find diff2 at=$&at_end
  meas tran bot_now find v(BOT) at=$&at_end
  meas tran decision1 find v(Q1) at=$&at_end
  meas tran decision2 find v(Q2) at=$&at_end
  let at_ready = eval_end + (index - 1) * cycle
  meas tran ready1 find v(RDY1) at=$&at_ready
  meas tran ready2 find v(RDY2) at=$&at_ready
  if ready1 < half
    echo "kickback decision $&index of the all-high pattern made no decision: no drift figure"
    quit 1
  end
  if ready2 < half
    echo "kickback decision $&index of the alternating pattern made no decision: no drift figure"
    quit 1
  end
  if decision1 < half
    echo "kickback decision $&index of the all-high pattern went the wrong way: no drift figure"
    quit 1
  end
  let expected = 1
  if floor(index / 2) * 2 = index
    let expected = -1
  end
  if (decision2 - half) * expected < 0
    echo "kickback decision $&index of the alternating pattern went the wrong way: no drift figure"
    quit 1
  end
  let drift1 = after1 - before1
  let drift2 = after2 - before2 - share * (bot_now - bot_first)
  if abs(drift1) > abs(worst1)
    let worst1 = drift1
  end
  if abs(drift2) > abs(worst2)
    let worst2 = drift2
  end
  let index = index + 1
end

* results
let share_pct      = share * 100
let kick_peak_uv   = peak * 1e6
let drift_high_uv  = worst1 * 1e6
let drift_alt_uv   = worst2 * 1e6
let drift_uv       = abs(worst1) * 1e6
if abs(worst2) > abs(worst1)
  let drift_uv = abs(worst2) * 1e6
end
echo "share_pct = $&share_pct"
echo "kick_peak_uv = $&kick_peak_uv"
echo "drift_high_uv = $&drift_high_uv"
echo "drift_alt_uv = $&drift_alt_uv"
echo "drift_uv = $&drift_uv"
.endc

.end
