* test stand-in for the residue network: S3 gate as a leaking capacitor
* The testbench header sets gate_farad, leak_amp, worst_leak_amp,
* leak_period, offset_volt, worst_offset_volt and offset_period.

.model residue_switch sw vt=0.5 vh=0 ron=1e-3 roff=1e12

.subckt residue CLK RST_N NS_EN SHARE TOP A B VCM VDD VSS
* gate boosted to VCM + VDD while CLK is high
bboost  boost     VSS       V = V(VCM) + V(VDD)
bcharge charge    VSS       V = u(V(CLK) - V(VDD) / 2)
scharge g3        near      charge    VSS       residue_switch
rcharge near      boost     100
cgate   g3        VSS       {gate_farad}

* leak, set apart through one period
ileak   g3        VSS       pwl(0 0 1n {leak_amp}
+ {tclk * (leak_period - 1) + 29n} {leak_amp} {tclk * (leak_period - 1) + 30n} {worst_leak_amp}
+ {tclk * leak_period + 29n} {worst_leak_amp} {tclk * leak_period + 30n} {leak_amp})

* B off VCM, set apart through one period
voffset offset    VCM       pwl(0 {offset_volt}
+ {tclk * (offset_period - 1) + 99n} {offset_volt} {tclk * (offset_period - 1) + 100n} {worst_offset_volt}
+ {tclk * offset_period + 99n} {worst_offset_volt} {tclk * offset_period + 100n} {offset_volt})
bclose3 close3    VSS       V = u(V(VDD) / 2 - V(CLK))
s3      B         near3     close3    VSS       residue_switch
r3      near3     offset    300

* S1 in the share, S2 open in the charge window and in the share
bclose1 close1    VSS       V = u(V(SHARE) - V(VDD) / 2)
s1      TOP       near1     close1    VSS       residue_switch
r1      near1     A         300
bclose2 close2    VSS       V = u(V(VDD) / 2 - V(CLK)) * u(V(VDD) / 2 - V(SHARE))
s2      A         near2     close2    VSS       residue_switch
r2      near2     VCM       300
.ends residue
