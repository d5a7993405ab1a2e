current of the plate switches, bootstraps, residue network and array over three codes
* -------------------------------------------------------------------
* switch_current.sp  supply and VCM currents at codes 0, 128 and 255
* -------------------------------------------------------------------

* parameters
* vdd comes from the corner. A first period from the operating point is
* followed by conversions of codes 0, 128 and 255, each with VIN at the
* centre of its code. A code's window runs from S0 opening in its own
* period to S0 opening in the next, so it holds one set phase, the bit
* cycles, the share and the next precharge, which recharges the plates
* that the code left at VSS; each window is then a steady state of that
* code. RST_N is released in the first period and NS_EN is held high, so
* the share in every window is noise-shaped. The plate switches (VDDB)
* and the residue network (VDDR) have supplies of their own. The boost
* figures add VDDR to VDD, which feeds the bootstraps of S0 and the input
* bus, and the VCM figures are positive when drawn from the source.

* supplies and references
vsup    VDD   0     {vdd}
vsupb   VDDB  0     {vdd}
vsupr   VDDR  0     {vdd}
vref    VREFP 0     {vdd}
vcm     VCM   0     {vdd / 2}
vss     VSS   0     0

* controls, written by python -m matsar.stimulus 0 0 128 255 0
vin     VIN   0     pwl(0 {0.00195312 * vdd} 402.9n {0.00195312 * vdd} 403.1n {0.501953 * vdd} 602.9n {0.501953 * vdd} 603.1n {0.998047 * vdd} 802.9n {0.998047 * vdd} 803.1n {0.00195312 * vdd})
vd7     D7    0     pwl(0 0 2.9n 0 3.1n {vdd} 41.9n {vdd} 42.1n 0 202.9n 0 203.1n {vdd} 241.9n {vdd} 242.1n 0 402.9n 0 403.1n {vdd} 841.9n {vdd} 842.1n 0)
vd6     D6    0     pwl(0 0 2.9n 0 3.1n {vdd} 6.9n {vdd} 7.1n 0 41.9n 0 42.1n {vdd} 56.9n {vdd} 57.1n 0 202.9n 0 203.1n {vdd} 206.9n {vdd} 207.1n 0 241.9n 0 242.1n {vdd} 256.9n {vdd} 257.1n 0 402.9n 0 403.1n {vdd} 406.9n {vdd} 407.1n 0 441.9n 0 442.1n {vdd} 456.9n {vdd} 457.1n 0 602.9n 0 603.1n {vdd} 606.9n {vdd} 607.1n 0 641.9n 0 642.1n {vdd} 806.9n {vdd} 807.1n 0 841.9n 0 842.1n {vdd} 856.9n {vdd} 857.1n 0)
vd5     D5    0     pwl(0 0 2.9n 0 3.1n {vdd} 6.9n {vdd} 7.1n 0 56.9n 0 57.1n {vdd} 71.9n {vdd} 72.1n 0 202.9n 0 203.1n {vdd} 206.9n {vdd} 207.1n 0 256.9n 0 257.1n {vdd} 271.9n {vdd} 272.1n 0 402.9n 0 403.1n {vdd} 406.9n {vdd} 407.1n 0 456.9n 0 457.1n {vdd} 471.9n {vdd} 472.1n 0 602.9n 0 603.1n {vdd} 606.9n {vdd} 607.1n 0 656.9n 0 657.1n {vdd} 806.9n {vdd} 807.1n 0 856.9n 0 857.1n {vdd} 871.9n {vdd} 872.1n 0)
vd4     D4    0     pwl(0 0 2.9n 0 3.1n {vdd} 6.9n {vdd} 7.1n 0 71.9n 0 72.1n {vdd} 86.9n {vdd} 87.1n 0 202.9n 0 203.1n {vdd} 206.9n {vdd} 207.1n 0 271.9n 0 272.1n {vdd} 286.9n {vdd} 287.1n 0 402.9n 0 403.1n {vdd} 406.9n {vdd} 407.1n 0 471.9n 0 472.1n {vdd} 486.9n {vdd} 487.1n 0 602.9n 0 603.1n {vdd} 606.9n {vdd} 607.1n 0 671.9n 0 672.1n {vdd} 806.9n {vdd} 807.1n 0 871.9n 0 872.1n {vdd} 886.9n {vdd} 887.1n 0)
vd3     D3    0     pwl(0 0 2.9n 0 3.1n {vdd} 6.9n {vdd} 7.1n 0 86.9n 0 87.1n {vdd} 101.9n {vdd} 102.1n 0 202.9n 0 203.1n {vdd} 206.9n {vdd} 207.1n 0 286.9n 0 287.1n {vdd} 301.9n {vdd} 302.1n 0 402.9n 0 403.1n {vdd} 406.9n {vdd} 407.1n 0 486.9n 0 487.1n {vdd} 501.9n {vdd} 502.1n 0 602.9n 0 603.1n {vdd} 606.9n {vdd} 607.1n 0 686.9n 0 687.1n {vdd} 806.9n {vdd} 807.1n 0 886.9n 0 887.1n {vdd} 901.9n {vdd} 902.1n 0)
vd2     D2    0     pwl(0 0 2.9n 0 3.1n {vdd} 6.9n {vdd} 7.1n 0 101.9n 0 102.1n {vdd} 116.9n {vdd} 117.1n 0 202.9n 0 203.1n {vdd} 206.9n {vdd} 207.1n 0 301.9n 0 302.1n {vdd} 316.9n {vdd} 317.1n 0 402.9n 0 403.1n {vdd} 406.9n {vdd} 407.1n 0 501.9n 0 502.1n {vdd} 516.9n {vdd} 517.1n 0 602.9n 0 603.1n {vdd} 606.9n {vdd} 607.1n 0 701.9n 0 702.1n {vdd} 806.9n {vdd} 807.1n 0 901.9n 0 902.1n {vdd} 916.9n {vdd} 917.1n 0)
vd1     D1    0     pwl(0 0 2.9n 0 3.1n {vdd} 6.9n {vdd} 7.1n 0 116.9n 0 117.1n {vdd} 131.9n {vdd} 132.1n 0 202.9n 0 203.1n {vdd} 206.9n {vdd} 207.1n 0 316.9n 0 317.1n {vdd} 331.9n {vdd} 332.1n 0 402.9n 0 403.1n {vdd} 406.9n {vdd} 407.1n 0 516.9n 0 517.1n {vdd} 531.9n {vdd} 532.1n 0 602.9n 0 603.1n {vdd} 606.9n {vdd} 607.1n 0 716.9n 0 717.1n {vdd} 806.9n {vdd} 807.1n 0 916.9n 0 917.1n {vdd} 931.9n {vdd} 932.1n 0)
vd0     D0    0     pwl(0 0 2.9n 0 3.1n {vdd} 6.9n {vdd} 7.1n 0 131.9n 0 132.1n {vdd} 146.9n {vdd} 147.1n 0 202.9n 0 203.1n {vdd} 206.9n {vdd} 207.1n 0 331.9n 0 332.1n {vdd} 346.9n {vdd} 347.1n 0 402.9n 0 403.1n {vdd} 406.9n {vdd} 407.1n 0 531.9n 0 532.1n {vdd} 546.9n {vdd} 547.1n 0 602.9n 0 603.1n {vdd} 606.9n {vdd} 607.1n 0 731.9n 0 732.1n {vdd} 806.9n {vdd} 807.1n 0 931.9n 0 932.1n {vdd} 946.9n {vdd} 947.1n 0)
vdt     DT    0     pwl(0 0 2.9n 0 3.1n {vdd} 6.9n {vdd} 7.1n 0 202.9n 0 203.1n {vdd} 206.9n {vdd} 207.1n 0 402.9n 0 403.1n {vdd} 406.9n {vdd} 407.1n 0 602.9n 0 603.1n {vdd} 606.9n {vdd} 607.1n 0 802.9n 0 803.1n {vdd} 806.9n {vdd} 807.1n 0)
ven     EN    0     pwl(0 0 2.9n 0 3.1n {vdd} 5.9n {vdd} 6.1n 0 27.4n 0 27.6n {vdd} 205.9n {vdd} 206.1n 0 227.4n 0 227.6n {vdd} 405.9n {vdd} 406.1n 0 427.4n 0 427.6n {vdd} 605.9n {vdd} 606.1n 0 627.4n 0 627.6n {vdd} 805.9n {vdd} 806.1n 0 827.4n 0 827.6n {vdd})
ven7    EN7   0     pwl(0 0 2.9n 0 3.1n {vdd} 5.9n {vdd} 6.1n 0 26.4n 0 26.6n {vdd} 205.9n {vdd} 206.1n 0 226.4n 0 226.6n {vdd} 405.9n {vdd} 406.1n 0 426.4n 0 426.6n {vdd} 605.9n {vdd} 606.1n 0 626.4n 0 626.6n {vdd} 805.9n {vdd} 806.1n 0 826.4n 0 826.6n {vdd})
vs0on   S0ON  0     pwl(0 0 0.4n 0 0.6n {vdd} 25.9n {vdd} 26.1n 0 200.4n 0 200.6n {vdd} 225.9n {vdd} 226.1n 0 400.4n 0 400.6n {vdd} 425.9n {vdd} 426.1n 0 600.4n 0 600.6n {vdd} 625.9n {vdd} 626.1n 0 800.4n 0 800.6n {vdd} 825.9n {vdd} 826.1n 0)
vbon    BON   0     pwl(0 0 6.4n 0 6.6n {vdd} 26.2n {vdd} 26.4n 0 206.4n 0 206.6n {vdd} 226.2n {vdd} 226.4n 0 406.4n 0 406.6n {vdd} 426.2n {vdd} 426.4n 0 606.4n 0 606.6n {vdd} 626.2n {vdd} 626.4n 0 806.4n 0 806.6n {vdd} 826.2n {vdd} 826.4n 0)
vclk    CLK   0     pwl(0 0 0.1n 0 0.3n {vdd} 24.9n {vdd} 25.1n 0 200.1n 0 200.3n {vdd} 224.9n {vdd} 225.1n 0 400.1n 0 400.3n {vdd} 424.9n {vdd} 425.1n 0 600.1n 0 600.3n {vdd} 624.9n {vdd} 625.1n 0 800.1n 0 800.3n {vdd} 824.9n {vdd} 825.1n 0)
vrst_n  RST_N 0     pwl(0 0 99.9n 0 100.1n {vdd})
vns_en  NS_EN 0     pwl(0 {vdd})
vshare  SHARE 0     pwl(0 0 149.9n 0 150.1n {vdd} 200.1n {vdd} 200.3n 0 349.9n 0 350.1n {vdd} 400.1n {vdd} 400.3n 0 549.9n 0 550.1n {vdd} 600.1n {vdd} 600.3n 0 749.9n 0 750.1n {vdd} 800.1n {vdd} 800.3n 0 949.9n 0 950.1n {vdd} 1000.1n {vdd} 1000.3n 0)

* switches, residue network and array
xtop    S0ON TOP VCM VDD VSS topswitch
xbus    BON VIN BST VDD VSS bootstrap
xb7     D7 EN7 BST VIN VREFP BP7 VDDB VSS bpswitch_128
xb6     D6 EN BST VIN VREFP BP6 VDDB VSS bpswitch_64
xb5     D5 EN BST VIN VREFP BP5 VDDB VSS bpswitch_32
xb4     D4 EN BST VIN VREFP BP4 VDDB VSS bpswitch_16
xb3     D3 EN BST VIN VREFP BP3 VDDB VSS bpswitch_8
xb2     D2 EN BST VIN VREFP BP2 VDDB VSS bpswitch_4
xb1     D1 EN BST VIN VREFP BP1 VDDB VSS bpswitch_2
xb0     D0 EN BST VIN VREFP BP0 VDDB VSS bpswitch_1
xbt     DT EN BST VIN VREFP BPT VDDB VSS bpswitch_1
xres    CLK RST_N NS_EN SHARE TOP A B VCM VDDR VSS residue
xarray  TOP A B BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPT VSS cdac

.options method=gear
.tran 20p 826n 0 0.5n

.control
set num_threads = 1
run

* windows of codes 0, 128 and 255
meas tran drivers_w0   avg i(vsupb) from=226n to=426n
meas tran drivers_w128 avg i(vsupb) from=426n to=626n
meas tran drivers_w255 avg i(vsupb) from=626n to=826n
meas tran array_w0     avg i(vref)  from=226n to=426n
meas tran array_w128   avg i(vref)  from=426n to=626n
meas tran array_w255   avg i(vref)  from=626n to=826n
meas tran boost_w0     avg i(vsup)  from=226n to=426n
meas tran boost_w128   avg i(vsup)  from=426n to=626n
meas tran boost_w255   avg i(vsup)  from=626n to=826n
meas tran residue_w0   avg i(vsupr) from=226n to=426n
meas tran residue_w128 avg i(vsupr) from=426n to=626n
meas tran residue_w255 avg i(vsupr) from=626n to=826n
meas tran vcm_w0       avg i(vcm)   from=226n to=426n
meas tran vcm_w128     avg i(vcm)   from=426n to=626n
meas tran vcm_w255     avg i(vcm)   from=626n to=826n
let drivers_code0_ua   = -drivers_w0 * 1e6
let drivers_code128_ua = -drivers_w128 * 1e6
let drivers_code255_ua = -drivers_w255 * 1e6
let array_code0_ua     = -array_w0 * 1e6
let array_code128_ua   = -array_w128 * 1e6
let array_code255_ua   = -array_w255 * 1e6
let boost_code0_ua     = -(boost_w0 + residue_w0) * 1e6
let boost_code128_ua   = -(boost_w128 + residue_w128) * 1e6
let boost_code255_ua   = -(boost_w255 + residue_w255) * 1e6
let residue_code0_ua   = -residue_w0 * 1e6
let residue_code128_ua = -residue_w128 * 1e6
let residue_code255_ua = -residue_w255 * 1e6
let vcm_code0_ua       = -vcm_w0 * 1e6
let vcm_code128_ua     = -vcm_w128 * 1e6
let vcm_code255_ua     = -vcm_w255 * 1e6
print drivers_code0_ua drivers_code128_ua drivers_code255_ua
print array_code0_ua array_code128_ua array_code255_ua
print boost_code0_ua boost_code128_ua boost_code255_ua
print residue_code0_ua residue_code128_ua residue_code255_ua
print vcm_code0_ua vcm_code128_ua vcm_code255_ua

* worst code of each
let drivers_high = drivers_code0_ua * (drivers_code0_ua ge drivers_code128_ua) + drivers_code128_ua * (drivers_code128_ua gt drivers_code0_ua)
let drivers_ua   = drivers_high * (drivers_high ge drivers_code255_ua) + drivers_code255_ua * (drivers_code255_ua gt drivers_high)
let array_high   = array_code0_ua * (array_code0_ua ge array_code128_ua) + array_code128_ua * (array_code128_ua gt array_code0_ua)
let array_ua     = array_high * (array_high ge array_code255_ua) + array_code255_ua * (array_code255_ua gt array_high)
let boost_high   = boost_code0_ua * (boost_code0_ua ge boost_code128_ua) + boost_code128_ua * (boost_code128_ua gt boost_code0_ua)
let boost_ua     = boost_high * (boost_high ge boost_code255_ua) + boost_code255_ua * (boost_code255_ua gt boost_high)
print drivers_ua array_ua boost_ua
.endc

.end
