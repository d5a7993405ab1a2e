share steps of the residue network
* -------------------------------------------------------------------
* share.sp  share steps of the residue network, both modes
* -------------------------------------------------------------------

* parameters
* vdd comes from the corner, so the deck must not set it. RST_N is low
* for the first 60 ns, so the first share is plain. NS_EN is latched high
* at the second CLK rise and low at the third, so the second share is
* noise-shaped and the third plain. SHARE rises 150 ns after each CLK
* rise and falls 1 ns after the next. TOP is preset to VCM + vresidue
* before every share and released 5 ns before SHARE rises. Each step is
* read where the gate of its switch crosses VCM + VDD/4, from SHARE
* rising. In the plain share S2 stays closed and S3 closes until SHARE
* falls, so C_R, which holds the noise-shaped share's residue, is read
* again 8 ns after the next CLK rise.
* ctop, cr, ca and cb are C_T, C_R, C_A and C_B of the extracted array
* at tt.
.param ctop     = 1.609p
.param cr       = 1.481p
.param ca       = 127f
.param cb       = 106f
.param vresidue = 60m
.param rpreset  = 10
.param trise    = 200p
.param tclk     = 200n
.param tedge    = 10n
.param treset   = 60n
.param tshare   = 150n
.param tpreset  = 100n
.param trelease = 5n
.param tfinal   = 45n
.param tafter   = 58n
.param tstop    = {tedge + 2 * tclk + tshare + tafter + 1n}

* supplies and references
vsup    VDD   0     {vdd}
vcm     VCM   0     {vdd / 2}
vss     VSS   0     0

* controls
vclk    CLK   0     pulse(0 {vdd} {tedge} {trise} {trise} 25n {tclk})
vrst    RST_N 0     pwl(0 0 {treset} 0 {treset + trise} {vdd})
vns     NS_EN 0     pwl(0 0 {tclk / 2} 0 {tclk / 2 + trise} {vdd} {3 * tclk / 2} {vdd} {3 * tclk / 2 + trise} 0)
vshare  SHARE 0     pulse(0 {vdd} {tedge + tshare} {trise} {trise} {tclk - tshare + 1n - trise} {tclk})

* top plate preset
* A behavioural conductance stands in for the bench switch, because the
* deck carries no models of its own. It is 1/rpreset while PRESET is 1
* and zero while it is 0, so TOP floats on its capacitor in the share.
vpreset PRESET 0    pulse(0 1 {tedge + tpreset} {trise} {trise}
+                         {tshare - tpreset - trelease - 2 * trise} {tclk})
bresid  PX    0     V = V(VCM) + {vresidue}
bpreset TOP   PX    I = V(TOP, PX) * V(PRESET) / {rpreset}

* residue network with C_R, C_A, C_B and TOP
xres    CLK RST_N NS_EN SHARE TOP A B VCM VDD VSS residue
cr      A     B     {cr}
ca      A     0     {ca}
cb      B     0     {cb}
ctop    TOP   0     {ctop}

* The gap left between TOP and A is some tens of uV on nodes near VCM,
* so the tolerances are those of the settle bench.
.options method=gear reltol=1e-5 vntol=1e-7
.tran 10p {tstop} 0 50p

* times and levels for the control block
.csparam supply   = {vdd}
.csparam shaped   = {tedge + tclk + tshare}
.csparam plain    = {tedge + 2 * tclk + tshare}
.csparam window   = {tfinal}
.csparam tafter   = {tafter}

.control
set num_threads = 1
run

* levels
* A switch conducts while its gate is above VCM + VDD/4.
let half = supply / 2
let on   = supply / 2 + supply / 4

* -------------------------------------------------------------------
* Noise-shaped share
* -------------------------------------------------------------------
* Every measure starts from a value that no time reaches, so a step that
* is never found stops the run.
let shaped_start = -99
let s2_open      = -99
let s3_close     = -99
let s1_close     = -99
let s1_open      = -99
let s3_open      = -99
let s2_close     = -99
let early = shaped - 1n
let late  = shaped + 1n
meas tran shaped_start when v(SHARE)=$&half rise=1 from=$&early to=$&late
let shaped_end = shaped_start + window
meas tran s2_open    when v(xres.g2)=$&on fall=1 from=$&shaped_start to=$&shaped_end
meas tran s3_close   when v(xres.g3)=$&on rise=1 from=$&shaped_start to=$&shaped_end
meas tran s1_close   when v(xres.g1)=$&on rise=1 from=$&shaped_start to=$&shaped_end
meas tran s1_open    when v(xres.g1)=$&on fall=1 from=$&s1_close     to=$&shaped_end
meas tran s3_open    when v(xres.g3)=$&on fall=1 from=$&s3_close     to=$&shaped_end
meas tran s2_close   when v(xres.g2)=$&on rise=1 from=$&s2_open      to=$&shaped_end
if shaped_start < 0 | s2_open < 0 | s3_close < 0 | s1_close < 0
  echo "share: a closing step of the noise-shaped share was not found, so no step figures"
  quit 1
end
if s1_open < 0 | s3_open < 0 | s2_close < 0
  echo "share: an opening step of the noise-shaped share was not found, so no step figures"
  quit 1
end

* settling of TOP and A
* The gap is read as S1_ON rises and 1 ns before S1 opens, because the
* driver's glitch as S1 opens kicks TOP and A apart by more than the gap
* that the share leaves, and S1 conducts for some ns after S1_ON falls.
let apart        = v(TOP) - v(A)
let s1_on_rise   = -99
let s1_on_fall   = -99
let apart_before = -99
let apart_after  = -99
meas tran s1_on_rise when v(xres.s1_on)=$&half rise=1 from=$&shaped_start to=$&s1_close
meas tran s1_on_fall when v(xres.s1_on)=$&half fall=1 from=$&s1_on_rise   to=$&s1_open
meas tran apart_before find apart at=$&s1_on_rise
let settled = s1_open - 1n
meas tran apart_after  find apart at=$&settled
if s1_on_rise < 0 | s1_on_fall < 0 | apart_before < -1 | apart_after < -1
  echo "share: S1_ON did not pulse around S1 in the noise-shaped share, so no share_error_pct figure"
  quit 1
end

* -------------------------------------------------------------------
* Plain share
* -------------------------------------------------------------------
let plain_start   = -99
let g1_plain      = -99
let g2_plain      = -99
let early = plain - 1n
let late  = plain + 1n
meas tran plain_start when v(SHARE)=$&half rise=1 from=$&early to=$&late
let plain_end = plain_start + window
meas tran g1_plain max v(xres.g1) from=$&plain_start to=$&plain_end
meas tran g2_plain min v(xres.g2) from=$&plain_start to=$&plain_end
if plain_start < 0 | g1_plain < -1 | g2_plain < -1
  echo "share: the plain share was not found, so no plain figures"
  quit 1
end

* The final boost of G2 is read 5 ns before the next CLK rise rather
* than soon after the 20 ns limit, so that a slow share still reads its
* own time instead of a point on its edge.
let shaped_final = -99
let shaped_done  = -99
meas tran shaped_final find v(xres.g2) at=$&shaped_end
let shaped_level = half + 0.9 * (shaped_final - half)
meas tran shaped_done when v(xres.g2)=$&shaped_level rise=1 from=$&s2_open to=$&shaped_end
if shaped_final < half | shaped_done < 0
  echo "share: G2 did not return to its boost after the share, so no share_time_ns figure"
  quit 1
end

* C_R after each share
let cr_shaped = -99
let cr_after  = -99
let across = abs(v(A) - v(B))
let shaped_after = shaped_start + tafter
let plain_after  = plain_start + tafter
meas tran cr_shaped find across at=$&shaped_after
meas tran cr_after  find across at=$&plain_after
if cr_shaped < 0 | cr_after < 0
  echo "share: A and B were not read after the shares, so no C_R figures"
  quit 1
end

* -------------------------------------------------------------------
* Results
* -------------------------------------------------------------------
* least gap between steps
let gaps = vector(6)
let gaps[0] = s3_close - s2_open
let gaps[1] = s1_close - s2_open
let gaps[2] = s1_close - s3_close
let gaps[3] = s3_open - s1_open
let gaps[4] = s2_close - s1_open
let gaps[5] = s2_close - s3_open
let order_margin_ns = vecmin(gaps) * 1e9

* steps from SHARE rising
let s2_open_ns      = (s2_open - shaped_start) * 1e9
let s3_close_ns     = (s3_close - shaped_start) * 1e9
let s1_close_ns     = (s1_close - shaped_start) * 1e9
let s1_open_ns      = (s1_open - shaped_start) * 1e9
let s3_open_ns      = (s3_open - shaped_start) * 1e9
let s2_close_ns     = (s2_close - shaped_start) * 1e9
let share_time_ns   = (shaped_done - shaped_start) * 1e9
let share_error_pct = abs(apart_after) / abs(apart_before) * 100
let s1_plain_v      = g1_plain - half
let s2_plain_v      = g2_plain - half
let cr_shaped_mv    = cr_shaped * 1e3
let cr_plain_mv     = cr_after * 1e3
print s2_open_ns s3_close_ns s1_close_ns s1_open_ns s3_open_ns s2_close_ns
print share_time_ns order_margin_ns share_error_pct s1_plain_v s2_plain_v cr_shaped_mv cr_plain_mv
.endc

.end
