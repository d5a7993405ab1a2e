settling of the plate switches and tracking of the array
* -------------------------------------------------------------------
* settle.sp  plate switch settling and input tracking on the array
* -------------------------------------------------------------------

* parameters
* vdd comes from the corner. Each group is stepped alone in a 15 ns
* window, down and up, while every other plate holds its rail; the
* figure is the time from the control edge to the last exit of TOP from
* a band of 0.1 LSB around its value at the end of the window. Two track
* phases sample VIN at 0 and at 3/4 of VREFP; each closes S0, waits
* 2.5 ns for its boost, precharges every plate for 3 ns and then boosts
* the input bus. The set phase connects b7 to VREFP 1 ns before the other
* groups go to VSS, and its time runs from the b7 edge. The other groups'
* D falls while EN is still low, because a D that falls as EN rises lets
* their VREFP switches glitch on. VIN steps to its
* second level only after the last window, since the step couples into
* TOP through the open input switches.
.param vinlow  = 0
.param vinhigh = {0.75 * vdd}

* supplies and references
vsup    VDD   0     {vdd}
vref    VREFP 0     {vdd}
vcm     VCM   0     {vdd / 2}
vss     VSS   0     0
vin     VIN   0     pwl(0 {vinlow} 282.5n {vinlow} 283.5n {vinhigh})

* C_R held at VCM, as S2 and S3 hold it in plain mode
vcra    CRA   VCM   0
vcrb    CRB   VCM   0

* controls, ideal edges standing in for the SAR logic
vd7    D7    0     pwl(0 0 2.975n 0 3.025n {vdd} 41.975n {vdd} 42.025n 0 56.975n 0 57.025n {vdd})
vd6    D6    0     pwl(0 0 2.975n 0 3.025n {vdd} 6.975n {vdd} 7.025n 0 71.975n 0 72.025n {vdd} 86.975n {vdd} 87.025n 0 287.975n 0 288.025n {vdd} 291.975n {vdd} 292.025n 0)
vd5    D5    0     pwl(0 0 2.975n 0 3.025n {vdd} 6.975n {vdd} 7.025n 0 101.975n 0 102.025n {vdd} 116.975n {vdd} 117.025n 0 287.975n 0 288.025n {vdd} 291.975n {vdd} 292.025n 0)
vd4    D4    0     pwl(0 0 2.975n 0 3.025n {vdd} 6.975n {vdd} 7.025n 0 131.975n 0 132.025n {vdd} 146.975n {vdd} 147.025n 0 287.975n 0 288.025n {vdd} 291.975n {vdd} 292.025n 0)
vd3    D3    0     pwl(0 0 2.975n 0 3.025n {vdd} 6.975n {vdd} 7.025n 0 161.975n 0 162.025n {vdd} 176.975n {vdd} 177.025n 0 287.975n 0 288.025n {vdd} 291.975n {vdd} 292.025n 0)
vd2    D2    0     pwl(0 0 2.975n 0 3.025n {vdd} 6.975n {vdd} 7.025n 0 191.975n 0 192.025n {vdd} 206.975n {vdd} 207.025n 0 287.975n 0 288.025n {vdd} 291.975n {vdd} 292.025n 0)
vd1    D1    0     pwl(0 0 2.975n 0 3.025n {vdd} 6.975n {vdd} 7.025n 0 221.975n 0 222.025n {vdd} 236.975n {vdd} 237.025n 0 287.975n 0 288.025n {vdd} 291.975n {vdd} 292.025n 0)
vd0    D0    0     pwl(0 0 2.975n 0 3.025n {vdd} 6.975n {vdd} 7.025n 0 251.975n 0 252.025n {vdd} 266.975n {vdd} 267.025n 0 287.975n 0 288.025n {vdd} 291.975n {vdd} 292.025n 0)
vdt    DT    0     pwl(0 0 2.975n 0 3.025n {vdd} 6.975n {vdd} 7.025n 0 287.975n 0 288.025n {vdd} 291.975n {vdd} 292.025n 0)
ven    EN    0     pwl(0 0 2.975n 0 3.025n {vdd} 5.975n {vdd} 6.025n 0 27.475n 0 27.525n {vdd} 290.975n {vdd} 291.025n 0 311.975n 0 312.025n {vdd})
ven7   EN7   0     pwl(0 0 2.975n 0 3.025n {vdd} 5.975n {vdd} 6.025n 0 26.475n 0 26.525n {vdd} 290.975n {vdd} 291.025n 0 311.975n 0 312.025n {vdd})
vs0    S0ON  0     pwl(0 0 0.475n 0 0.525n {vdd} 25.975n {vdd} 26.025n 0 285.475n 0 285.525n {vdd} 310.975n {vdd} 311.025n 0)
vbus   BON   0     pwl(0 0 6.475n 0 6.525n {vdd} 26.275n {vdd} 26.325n 0 291.475n 0 291.525n {vdd} 311.275n {vdd} 311.325n 0)

* switches and array
xtop    S0ON TOP VCM VDD VSS topswitch
xbus    BON VIN BST VDD VSS bootstrap
xb7     D7 EN7 BST VIN VREFP BP7 VDD VSS bpswitch_128
xb6     D6 EN BST VIN VREFP BP6 VDD VSS bpswitch_64
xb5     D5 EN BST VIN VREFP BP5 VDD VSS bpswitch_32
xb4     D4 EN BST VIN VREFP BP4 VDD VSS bpswitch_16
xb3     D3 EN BST VIN VREFP BP3 VDD VSS bpswitch_8
xb2     D2 EN BST VIN VREFP BP2 VDD VSS bpswitch_4
xb1     D1 EN BST VIN VREFP BP1 VDD VSS bpswitch_2
xb0     D0 EN BST VIN VREFP BP0 VDD VSS bpswitch_1
xbt     DT EN BST VIN VREFP BPT VDD VSS bpswitch_1
xarray  TOP CRA CRB BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPT VSS cdac

* Gear integration with a tight tolerance and a 0.1 ns largest step: the
* band is 0.4 mV on a node near 1 V, below what the default tolerances
* resolve, and a coarser step reads the exponential tails short.
.options method=gear reltol=1e-5 vntol=1e-7
.tran 20p 327n 0 0.1n

.control
set num_threads = 1
run

* charge sampled against VIN, in LSB, just before S0 opens
let sampled = (128 * (v(bp7) - v(vin)) + 64 * (v(bp6) - v(vin)) + 32 * (v(bp5) - v(vin)) + 16 * (v(bp4) - v(vin)) + 8 * (v(bp3) - v(vin)) + 4 * (v(bp2) - v(vin)) + 2 * (v(bp1) - v(vin)) + (v(bp0) - v(vin)) + (v(bpt) - v(vin))) / 256 - (v(top) - v(vcm))
meas tran vref find v(vrefp) at=1n
let lsb = vref / 256
meas tran qlow  find sampled at=25.9n
meas tran qhigh find sampled at=310.9n
let track_low_lsb  = abs(qlow) / lsb
let track_high_lsb = abs(qhigh) / lsb
print track_low_lsb track_high_lsb

* settling windows, each 15 ns from its control edge
let band = 0.1 * lsb
meas tran fset find v(top) at=41.9n
let eset = abs(v(top) - fset)
meas tran xset when eset=band cross=last from=26.5n to=41.9n
let set_ns = (xset - 26.5n) * 1e9
meas tran f7d find v(top) at=56.9n
let e7d = abs(v(top) - f7d)
meas tran x7d when e7d=band cross=last from=42n to=56.9n
let b7_down_ns = (x7d - 42n) * 1e9
meas tran f7u find v(top) at=71.9n
let e7u = abs(v(top) - f7u)
meas tran x7u when e7u=band cross=last from=57n to=71.9n
let b7_up_ns = (x7u - 57n) * 1e9
meas tran f6u find v(top) at=86.9n
let e6u = abs(v(top) - f6u)
meas tran x6u when e6u=band cross=last from=72n to=86.9n
let b6_up_ns = (x6u - 72n) * 1e9
meas tran f6d find v(top) at=101.9n
let e6d = abs(v(top) - f6d)
meas tran x6d when e6d=band cross=last from=87n to=101.9n
let b6_down_ns = (x6d - 87n) * 1e9
meas tran f5u find v(top) at=116.9n
let e5u = abs(v(top) - f5u)
meas tran x5u when e5u=band cross=last from=102n to=116.9n
let b5_up_ns = (x5u - 102n) * 1e9
meas tran f5d find v(top) at=131.9n
let e5d = abs(v(top) - f5d)
meas tran x5d when e5d=band cross=last from=117n to=131.9n
let b5_down_ns = (x5d - 117n) * 1e9
meas tran f4u find v(top) at=146.9n
let e4u = abs(v(top) - f4u)
meas tran x4u when e4u=band cross=last from=132n to=146.9n
let b4_up_ns = (x4u - 132n) * 1e9
meas tran f4d find v(top) at=161.9n
let e4d = abs(v(top) - f4d)
meas tran x4d when e4d=band cross=last from=147n to=161.9n
let b4_down_ns = (x4d - 147n) * 1e9
meas tran f3u find v(top) at=176.9n
let e3u = abs(v(top) - f3u)
meas tran x3u when e3u=band cross=last from=162n to=176.9n
let b3_up_ns = (x3u - 162n) * 1e9
meas tran f3d find v(top) at=191.9n
let e3d = abs(v(top) - f3d)
meas tran x3d when e3d=band cross=last from=177n to=191.9n
let b3_down_ns = (x3d - 177n) * 1e9
meas tran f2u find v(top) at=206.9n
let e2u = abs(v(top) - f2u)
meas tran x2u when e2u=band cross=last from=192n to=206.9n
let b2_up_ns = (x2u - 192n) * 1e9
meas tran f2d find v(top) at=221.9n
let e2d = abs(v(top) - f2d)
meas tran x2d when e2d=band cross=last from=207n to=221.9n
let b2_down_ns = (x2d - 207n) * 1e9
meas tran f1u find v(top) at=236.9n
let e1u = abs(v(top) - f1u)
meas tran x1u when e1u=band cross=last from=222n to=236.9n
let b1_up_ns = (x1u - 222n) * 1e9
meas tran f1d find v(top) at=251.9n
let e1d = abs(v(top) - f1d)
meas tran x1d when e1d=band cross=last from=237n to=251.9n
let b1_down_ns = (x1d - 237n) * 1e9
meas tran f0u find v(top) at=266.9n
let e0u = abs(v(top) - f0u)
meas tran x0u when e0u=band cross=last from=252n to=266.9n
let b0_up_ns = (x0u - 252n) * 1e9
meas tran f0d find v(top) at=281.9n
let e0d = abs(v(top) - f0d)
meas tran x0d when e0d=band cross=last from=267n to=281.9n
let b0_down_ns = (x0d - 267n) * 1e9
print set_ns b7_down_ns b7_up_ns b6_up_ns
print b6_down_ns b5_up_ns b5_down_ns b4_up_ns
print b4_down_ns b3_up_ns b3_down_ns b2_up_ns
print b2_down_ns b1_up_ns b1_down_ns b0_up_ns
print b0_down_ns
.endc

.end
