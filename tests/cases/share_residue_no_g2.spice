* test stand-in for the residue network with its S2 gate node renamed
* The testbench header sets boost, edge, slow and s1_ohm, the times of
* the noise-shaped share (shaped_*) and of the plain shares (plain_*),
* in seconds from SHARE rising, and plain_g1_v, the peak of G1 above VCM
* in the plain shares. Times of SHARE come from the deck's parameters.

.model residue_switch sw vt=0.5 vh=0 ron=1e-3 roff=1e12

.subckt residue CLK RST_N NS_EN SHARE TOP A B VCM VDD VSS
.param on     = {0.75 * vdd}
.param rising = {on / boost}
.param first  = {tedge + tshare + trise / 2}
.param second = {first + tclk}
.param third  = {first + 2 * tclk}
.param peak   = {vdd / 2 + plain_g1_v}

* S2 open from step 1 to step 5, its gate back to boost on a slow ramp
vg2     gate2     VSS       pwl(0 {boost}
+ {first + plain_s2_open - (1 - rising) * edge} {boost} {first + plain_s2_open + rising * edge} 0
+ {first + plain_s2_close - rising * slow} 0 {first + plain_s2_close + (1 - rising) * slow} {boost}
+ {second + shaped_s2_open - (1 - rising) * edge} {boost} {second + shaped_s2_open + rising * edge} 0
+ {second + shaped_s2_close - rising * slow} 0 {second + shaped_s2_close + (1 - rising) * slow} {boost}
+ {third + plain_s2_open - (1 - rising) * edge} {boost} {third + plain_s2_open + rising * edge} 0
+ {third + plain_s2_close - rising * slow} 0 {third + plain_s2_close + (1 - rising) * slow} {boost})

* S3 closed from step 2 to step 5
vg3     g3        VSS       pwl(0 0
+ {first + plain_s3_close - rising * edge} 0 {first + plain_s3_close + (1 - rising) * edge} {boost}
+ {first + plain_s3_open - (1 - rising) * edge} {boost} {first + plain_s3_open + rising * edge} 0
+ {second + shaped_s3_close - rising * edge} 0 {second + shaped_s3_close + (1 - rising) * edge} {boost}
+ {second + shaped_s3_open - (1 - rising) * edge} {boost} {second + shaped_s3_open + rising * edge} 0
+ {third + plain_s3_close - rising * edge} 0 {third + plain_s3_close + (1 - rising) * edge} {boost}
+ {third + plain_s3_open - (1 - rising) * edge} {boost} {third + plain_s3_open + rising * edge} 0)

* S1 closed in step 3 of the noise-shaped share, a bump below the
* threshold in the plain shares
* Each edge of G1 passes through a point at the threshold, so that a
* time step falls where S1 switches.
vg1     g1        VSS       pwl(0 0
+ {first + plain_s3_close} 0 {first + plain_s3_close + 1n} {peak} {first + plain_s3_close + 2n} 0
+ {second + shaped_s1_close - rising * edge} 0 {second + shaped_s1_close} {on}
+ {second + shaped_s1_close + (1 - rising) * edge} {boost}
+ {second + shaped_s1_open - (1 - rising) * edge} {boost} {second + shaped_s1_open} {on}
+ {second + shaped_s1_open + rising * edge} 0
+ {third + plain_s3_close} 0 {third + plain_s3_close + 1n} {peak} {third + plain_s3_close + 2n} 0)

* S1_ON, ahead of G1 on both edges
vs1on   s1_on     VSS       pwl(0 0
+ {second + shaped_on_rise - edge / 2} 0 {second + shaped_on_rise + edge / 2} {vdd}
+ {second + shaped_on_fall - edge / 2} {vdd} {second + shaped_on_fall + edge / 2} 0)

* switches, each closed while its gate is above VCM + VDD/4
* S3 is 0.1 ohm, so that B holds VCM while S1 shares and TOP and A
* settle on the single time constant that the test plants.
bclose1 close1    VSS       V = u(V(g1) - {on})
s1      TOP       near1     close1    VSS       residue_switch
r1      near1     A         {s1_ohm}
bclose2 close2    VSS       V = u(V(gate2) - {on})
s2      A         near2     close2    VSS       residue_switch
r2      near2     VCM       10
bclose3 close3    VSS       V = u(V(g3) - {on})
s3      B         near3     close3    VSS       residue_switch
r3      near3     VCM       0.1
.ends residue
