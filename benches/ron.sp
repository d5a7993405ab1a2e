on-resistance of the bootstrapped switches
* -------------------------------------------------------------------
* ron.sp  on-resistance of the input switch and of S0 to S3
* -------------------------------------------------------------------

* parameters
* vdd comes from the corner. Each switch carries a 5 mV difference from
* an ideal source and its resistance is that over the current. The
* input switch of the largest group (two of them, 5 mV above and below
* VIN) is read while VIN ramps over its
* whole range with the bus boosted; S0 to S3 join nodes that sit within
* a few LSB of VCM whenever they close, so they are read there, in the
* second period, because the first charge window starts from the
* operating point rather than from a charged capacitor. S3 is closed only
* from the second to the fifth step of the share (and in reset), so it is
* read in the share, together with S1, which closes only in noise-shaping
* mode.
.param vstep  = 5m
.param tclk   = 200n

* supplies and references
vsup    VDD   0     {vdd}
vref    VREFP 0     {vdd}
vcm     VCM   0     {vdd / 2}
vss     VSS   0     0

* input switch: bus on from 5 ns, VIN ramps from 20 ns to 200 ns
vin     VIN   0     pwl(0 0 20n 0 200n {vdd})
vbon    BON   0     pwl(0 0 4.975n 0 5.025n {vdd})
xbus    BON VIN BST VDD VSS bootstrap
xplate  VSS VSS BST VIN VREFP PLATE VDD VSS bpswitch_128
eplate  PX    0     VIN   0     1
vplate  PLATE PX    {vstep}
xplate2 VSS VSS BST VIN VREFP PLATE2 VDD VSS bpswitch_128
vplate2 PLATE2 PX   {-vstep}

* S0 on from 5 ns
vs0on   S0ON  0     pwl(0 0 4.975n 0 5.025n {vdd})
xtop    S0ON TOP VCM VDD VSS topswitch
etop    TX    0     VCM   0     1
vtop    TOP   TX    {vstep}

* residue network in noise-shaping mode: S2 closed outside the share,
* S1 and S3 in it
vclk    CLK   0     pulse(0 {vdd} 10n 200p 200p 25n {tclk})
vrst    RST_N 0     {vdd}
vns     NS_EN 0     {vdd}
vshare  SHARE 0     pulse(0 {vdd} 300n 200p 200p 99n {tclk})
xres    CLK RST_N NS_EN SHARE RTOP A B VCM VDD VSS residue
vrtop   RTOP  VCM   0
ea      AX    0     VCM   0     1
va      A     AX    {vstep}
eb      BX    0     VCM   0     1
vb      B     BX    {vstep}

.options method=gear
.tran 20p 340n 0 0.5n

.csparam supply = {vdd}

.control
set num_threads = 1
run

* input switch over VIN, in the first period, from the difference of two
* plates 5 mV either side of VIN, so that the current charging the plates
* on the ramp cancels
let rin = 0.01 / abs(i(vplate2) - i(vplate))
meas tran ron_in_max_ohm max rin from=25n to=200n
meas tran ron_in_min_ohm min rin from=25n to=200n
meas tran ron_in_low_ohm find rin at=25n
meas tran ron_in_high_ohm find rin at=200n

* S0 and S2 before the share, after their second charge window
let rs0 = 0.005 / abs(i(vtop))
let rs2 = 0.005 / abs(i(va))
meas tran ron_s0_ohm find rs0 at=290n
meas tran ron_s2_ohm find rs2 at=290n

* S1 and S3, 1 ns before the gate of S1 falls through VCM + VDD/4,
* while S2 is open
let on = supply * 3 / 4
meas tran s1off when v(xres.g1)=$&on fall=1
let ts1 = s1off - 1n
meas tran i1 find i(va) at=$&ts1
meas tran i3 find i(vb) at=$&ts1
let ron_s1_ohm = 0.005 / abs(i1)
let ron_s3_ohm = 0.005 / abs(i3)
print ron_in_max_ohm ron_in_min_ohm ron_in_low_ohm ron_in_high_ohm
print ron_s0_ohm ron_s1_ohm ron_s2_ohm ron_s3_ohm
.endc

.end
