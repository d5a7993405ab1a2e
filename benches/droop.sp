gate droop of S2 held closed over 50 periods
* -------------------------------------------------------------------
* droop.sp  boosted gate of S2 in plain mode over 50 periods
* -------------------------------------------------------------------

* parameters
* vdd comes from the corner. S2 is closed except in the charge window
* after each CLK rise and in the share, so its boosted gate must hold from
* the end of the charge window to the next SHARE rise. The share runs
* every period as in plain conversions. The gate-source voltage of S2 is
* read 20 ns after each CLK rise and 1 ns before the next SHARE rise, on
* a 1 ns grid, and the droop is the largest change between the two in
* either direction. The first read is well past the 2 ns charge window,
* so that the longer windows of the slow corner are over as well. The
* first periods start from the operating point, where the boost
* capacitor is charged only partly, so the least gate voltage is that of
* the first period.
* ctop, cr, ca and cb are C_T, C_R, C_A and C_B of the extracted array
* at tt.
.param ctop    = 1.609p
.param cr      = 1.481p
.param ca      = 127f
.param cb      = 106f
.param tclk    = 200n

* supplies and references
vsup    VDD   0     {vdd}
vcm     VCM   0     {vdd / 2}
vss     VSS   0     0

* controls
vclk    CLK   0     pulse(0 {vdd} 10n 200p 200p 25n {tclk})
vrst    RST_N 0     {vdd}
vns     NS_EN 0     0
vshare  SHARE 0     pulse(0 {vdd} 160n 200p 200p 50.8n {tclk})

* 50 periods of 200 ns

* residue network with C_R, C_A, C_B and TOP
xres    CLK RST_N NS_EN SHARE TOP A B VCM VDD VSS residue
cr      A     B     {cr}
ca      A     0     {ca}
cb      B     0     {cb}
ctop    TOP   0     {ctop}

.options method=gear
.tran 1n 9.96u

.control
set num_threads = 1
run
linearize v(xres.g2) v(a) v(vcm)
if length(v(xres.g2)) < 9960
  echo "droop: no waveform of the boosted gate, so no droop figure"
  quit 1
end
let vgs = v(xres.g2) - v(a)
let error = abs(v(a) - v(vcm))

* per period: armed value, value before the next SHARE rise, A error.
* The first ten periods are left out, because the boost capacitor starts
* from the operating point and charges over several windows, which lifts
* the gate by tens of mV per period at ff and 1.08 V.
let k = 11
while k <= 50
  let armed = vgs[(k - 1) * 200 + 30]
  let last = vgs[(k - 1) * 200 + 159]
  let drop = abs(armed - last) * 1e3
  let off = error[(k - 1) * 200 + 159] * 1e6
  if k = 11
    let vgs_end_min_v = last
    let droop_mv = drop
    let a_error_uv = off
  end
  let vgs_end_min_v = (vgs_end_min_v + last - abs(vgs_end_min_v - last)) / 2
  let droop_mv = (droop_mv + drop + abs(droop_mv - drop)) / 2
  let a_error_uv = (a_error_uv + off + abs(a_error_uv - off)) / 2
  let k = k + 1
end
print vgs_end_min_v droop_mv a_error_uv
.endc

.end
