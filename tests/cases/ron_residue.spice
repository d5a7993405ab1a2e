* test stand-in for the residue network: S1 to S3 as ideal switches
* The testbench header sets s1_ohm, s2_ohm and s3_ohm.

.model residue_switch sw vt=0.5 vh=0 ron=1e-3 roff=1e12

.subckt residue CLK RST_N NS_EN SHARE TOP A B VCM VDD VSS
* S1 closed for about 7 ns after SHARE rises, in noise-shaping mode
rdelay  SHARE     late      10k
cdelay  late      VSS       1p
bs1     s1_on     VSS       V = V(VDD) * u(V(SHARE) - V(VDD) / 2) * u(V(VDD) / 2 - V(late))
+                           * u(V(NS_EN) - V(VDD) / 2)
bclose1 close1    VSS       V = u(V(s1_on) - V(VDD) / 2)
bg1     g1        VSS       V = V(VCM) + V(VDD) * V(close1)
s1      TOP       near1     close1    VSS       residue_switch
r1      near1     A         {s1_ohm}

* S2 open in the charge window and in the share
bclose2 close2    VSS       V = u(V(VDD) / 2 - V(CLK)) * u(V(VDD) / 2 - V(SHARE))
s2      A         near2     close2    VSS       residue_switch
r2      near2     VCM       {s2_ohm}

* S3 closed while SHARE is high
bclose3 close3    VSS       V = u(V(SHARE) - V(VDD) / 2)
s3      B         near3     close3    VSS       residue_switch
r3      near3     VCM       {s3_ohm}
.ends residue
