safe operating area of the switches over two conversions
* -------------------------------------------------------------------
* soa.sp  code 0 and code 255 conversions for the SOA check
* -------------------------------------------------------------------

* parameters
* vdd comes from the corner. The first period charges the boost
* capacitors from the operating point and is not written out. The second
* samples VIN at 0 and returns every trial, which leaves every plate at
* VSS; the next track phase must close S0, wait 2.5 ns for its boost,
* precharge the plates for 3 ns and only then boost the bus. The third
* samples VIN at VREFP, which boosts the bus to its highest, and keeps
* every trial, and the fourth period starts its track phase. The set
* phase connects b7 to VREFP 1 ns before the other groups go to VSS,
* because a b7 plate left floating while they fall pulls TOP below VSS
* at codes near full scale. The other groups' D falls while EN is still
* low, so that no group sees D and EN change together. The controls are
* ideal edges of 200 ps standing in for the SAR logic, and the array is
* drawn as its extracted capacitances at the typical corner of the 1.5
* um array with 256 residue units.
.param cu = 5.744f

* supplies and references
vsup    VDD   0     {vdd}
vref    VREFP 0     {vdd}
vcm     VCM   0     {vdd / 2}
vss     VSS   0     0
vin     VIN   0     pwl(0 0 399n 0 399.5n {vdd})

* controls
vclk    CLK   0     pulse(0 {vdd} 0.1n 200p 200p 25n 200n)
vrst    RST_N 0     {vdd}
vns     NS_EN 0     {vdd}
vd7    D7    0     pwl(0 0 2.9n 0 3.1n {vdd} 41.9n {vdd} 42.1n 0 202.9n 0 203.1n {vdd} 241.9n {vdd} 242.1n 0 402.9n 0 403.1n {vdd})
vd6    D6    0     pwl(0 0 2.9n 0 3.1n {vdd} 6.9n {vdd} 7.1n 0 41.9n 0 42.1n {vdd} 56.9n {vdd} 57.1n 0 202.9n 0 203.1n {vdd} 206.9n {vdd} 207.1n 0 241.9n 0 242.1n {vdd} 256.9n {vdd} 257.1n 0 402.9n 0 403.1n {vdd} 406.9n {vdd} 407.1n 0 441.9n 0 442.1n {vdd})
vd5    D5    0     pwl(0 0 2.9n 0 3.1n {vdd} 6.9n {vdd} 7.1n 0 56.9n 0 57.1n {vdd} 71.9n {vdd} 72.1n 0 202.9n 0 203.1n {vdd} 206.9n {vdd} 207.1n 0 256.9n 0 257.1n {vdd} 271.9n {vdd} 272.1n 0 402.9n 0 403.1n {vdd} 406.9n {vdd} 407.1n 0 456.9n 0 457.1n {vdd})
vd4    D4    0     pwl(0 0 2.9n 0 3.1n {vdd} 6.9n {vdd} 7.1n 0 71.9n 0 72.1n {vdd} 86.9n {vdd} 87.1n 0 202.9n 0 203.1n {vdd} 206.9n {vdd} 207.1n 0 271.9n 0 272.1n {vdd} 286.9n {vdd} 287.1n 0 402.9n 0 403.1n {vdd} 406.9n {vdd} 407.1n 0 471.9n 0 472.1n {vdd})
vd3    D3    0     pwl(0 0 2.9n 0 3.1n {vdd} 6.9n {vdd} 7.1n 0 86.9n 0 87.1n {vdd} 101.9n {vdd} 102.1n 0 202.9n 0 203.1n {vdd} 206.9n {vdd} 207.1n 0 286.9n 0 287.1n {vdd} 301.9n {vdd} 302.1n 0 402.9n 0 403.1n {vdd} 406.9n {vdd} 407.1n 0 486.9n 0 487.1n {vdd})
vd2    D2    0     pwl(0 0 2.9n 0 3.1n {vdd} 6.9n {vdd} 7.1n 0 101.9n 0 102.1n {vdd} 116.9n {vdd} 117.1n 0 202.9n 0 203.1n {vdd} 206.9n {vdd} 207.1n 0 301.9n 0 302.1n {vdd} 316.9n {vdd} 317.1n 0 402.9n 0 403.1n {vdd} 406.9n {vdd} 407.1n 0 501.9n 0 502.1n {vdd})
vd1    D1    0     pwl(0 0 2.9n 0 3.1n {vdd} 6.9n {vdd} 7.1n 0 116.9n 0 117.1n {vdd} 131.9n {vdd} 132.1n 0 202.9n 0 203.1n {vdd} 206.9n {vdd} 207.1n 0 316.9n 0 317.1n {vdd} 331.9n {vdd} 332.1n 0 402.9n 0 403.1n {vdd} 406.9n {vdd} 407.1n 0 516.9n 0 517.1n {vdd})
vd0    D0    0     pwl(0 0 2.9n 0 3.1n {vdd} 6.9n {vdd} 7.1n 0 131.9n 0 132.1n {vdd} 146.9n {vdd} 147.1n 0 202.9n 0 203.1n {vdd} 206.9n {vdd} 207.1n 0 331.9n 0 332.1n {vdd} 346.9n {vdd} 347.1n 0 402.9n 0 403.1n {vdd} 406.9n {vdd} 407.1n 0 531.9n 0 532.1n {vdd})
vdt    DT    0     pwl(0 0 2.9n 0 3.1n {vdd} 6.9n {vdd} 7.1n 0 202.9n 0 203.1n {vdd} 206.9n {vdd} 207.1n 0 402.9n 0 403.1n {vdd} 406.9n {vdd} 407.1n 0 602.9n 0 603.1n {vdd})
ven    EN    0     pwl(0 0 2.9n 0 3.1n {vdd} 5.9n {vdd} 6.1n 0 27.4n 0 27.6n {vdd} 205.9n {vdd} 206.1n 0 227.4n 0 227.6n {vdd} 405.9n {vdd} 406.1n 0 427.4n 0 427.6n {vdd} 605.9n {vdd} 606.1n 0)
ven7   EN7   0     pwl(0 0 2.9n 0 3.1n {vdd} 5.9n {vdd} 6.1n 0 26.4n 0 26.6n {vdd} 205.9n {vdd} 206.1n 0 226.4n 0 226.6n {vdd} 405.9n {vdd} 406.1n 0 426.4n 0 426.6n {vdd} 605.9n {vdd} 606.1n 0)
vs0    S0ON  0     pwl(0 0 0.4n 0 0.6n {vdd} 25.9n {vdd} 26.1n 0 200.4n 0 200.6n {vdd} 225.9n {vdd} 226.1n 0 400.4n 0 400.6n {vdd} 425.9n {vdd} 426.1n 0 600.4n 0 600.6n {vdd})
vbus   BON   0     pwl(0 0 6.4n 0 6.6n {vdd} 26.2n {vdd} 26.4n 0 206.4n 0 206.6n {vdd} 226.2n {vdd} 226.4n 0 406.4n 0 406.6n {vdd} 426.2n {vdd} 426.4n 0 606.4n 0 606.6n {vdd})
vsh    SHARE 0     pwl(0 0 149.9n 0 150.1n {vdd} 200.1n {vdd} 200.3n 0 349.9n 0 350.1n {vdd} 400.1n {vdd} 400.3n 0 549.9n 0 550.1n {vdd} 600.1n {vdd} 600.3n 0)

* switches and residue network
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
xres    CLK RST_N NS_EN SHARE TOP A B VCM VDD VSS residue

* array load
c7      BP7   TOP   {128 * cu}
c6      BP6   TOP   {64 * cu}
c5      BP5   TOP   {32 * cu}
c4      BP4   TOP   {16 * cu}
c3      BP3   TOP   {8 * cu}
c2      BP2   TOP   {4 * cu}
c1      BP1   TOP   {2 * cu}
c0      BP0   TOP   {cu}
ct      BPT   TOP   {cu}
ctop    TOP   0     132.6f
cr      A     B     1481f
ca      A     0     127f
cb      B     0     106f

.options method=gear
.tran 20p 630n 200n 0.5n

.control
set num_threads = 1
run
write soa.raw
.endc

.end
