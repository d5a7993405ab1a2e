gate droop of S3 held closed over 50 periods
* -------------------------------------------------------------------
* droop.sp  boosted gate of S3 in plain mode over 50 periods
* -------------------------------------------------------------------

* parameters
* vdd comes from the corner. With NS_EN low S3 stays closed except in
* the charge window after each CLK rise, so its boosted gate must hold
* through the rest of the period. The share runs every period as in
* plain conversions. The gate-source voltage of S3 is read 1 ns before
* each CLK rise and 40 ns after it, on a 1 ns grid, and the droop is the
* largest change between the two in either direction. The first periods
* start from the operating point, where the boost capacitor is charged
* only partly, so the least gate voltage is that of the first period.
.param tclk    = 200n

* supplies and references
vsup    VDD   0     {vdd}
vcm     VCM   0     {vdd / 2}
vss     VSS   0     0

* controls
vclk    CLK   0     pulse(0 {vdd} 10n 200p 200p 25n {tclk})
vrst    RST_N 0     {vdd}
vns     NS_EN 0     0
vshare  SHARE 0     pulse(0 {vdd} 160n 200p 200p 49n {tclk})

* 50 periods of 200 ns

* residue network with C_R and TOP
xres    CLK RST_N NS_EN SHARE TOP A B VCM VDD VSS residue
cr      A     B     1242f
ca      A     0     10f
cb      B     0     66f
ctop    TOP   0     2.6p

.options method=gear
.tran 1n 10.02u

.control
set num_threads = 1
run
linearize v(xres.g3) v(b) v(vcm)
if length(v(xres.g3)) < 10020
  echo "droop: no waveform of the boosted gate, so no droop figure"
  quit 1
end
let vgs = v(xres.g3) - v(b)
let error = abs(v(b) - v(vcm))

* per period: armed value, value before the next CLK rise, B error
let k = 1
while k <= 50
  let armed = vgs[(k - 1) * 200 + 50]
  let last = vgs[k * 200 + 9]
  let drop = abs(armed - last) * 1e3
  let off = error[k * 200 + 9] * 1e6
  if k = 1
    let vgs_end_min_v = last
    let droop_mv = drop
    let b_error_uv = off
  end
  let vgs_end_min_v = (vgs_end_min_v + last - abs(vgs_end_min_v - last)) / 2
  let droop_mv = (droop_mv + drop + abs(droop_mv - drop)) / 2
  let b_error_uv = (b_error_uv + off + abs(b_error_uv - off)) / 2
  let k = k + 1
end
print vgs_end_min_v droop_mv b_error_uv
.endc

.end
