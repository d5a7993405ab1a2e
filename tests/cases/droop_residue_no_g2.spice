* test stand-in for the residue network with its S2 gate node renamed
* The testbench header sets gate_farad, leak_amp, worst_leak_amp,
* leak_period, offset_volt, worst_offset_volt and offset_period.

.model residue_switch sw vt=0.5 vh=0 ron=1e-3 roff=1e12

.subckt residue CLK RST_N NS_EN SHARE TOP A B VCM VDD VSS
* charge window of about 3.5 ns after each CLK rise
rdelay  CLK       late      5k
cdelay  late      VSS       1p
bwindow window    VSS       V = u(V(CLK) - V(VDD) / 2) * u(V(VDD) / 2 - V(late))

* gate boosted to VCM + VDD in the charge window
bboost  boost     VSS       V = V(VCM) + V(VDD)
scharge gate2     near      window    VSS       residue_switch
rcharge near      boost     100
cgate   gate2     VSS       {gate_farad}

* leak, set apart through one period
* The leak steps inside the charge window, where the gate is held, so
* that each period leaks at one rate.
ileak   gate2     VSS       pwl(0 0 1n {leak_amp}
+ {tclk * (leak_period - 1) + 11n} {leak_amp} {tclk * (leak_period - 1) + 12n} {worst_leak_amp}
+ {tclk * leak_period + 11n} {worst_leak_amp} {tclk * leak_period + 12n} {leak_amp})

* A off VCM, set apart through one period
voffset offset    VCM       pwl(0 {offset_volt}
+ {tclk * (offset_period - 1) + 99n} {offset_volt} {tclk * (offset_period - 1) + 100n} {worst_offset_volt}
+ {tclk * offset_period + 99n} {worst_offset_volt} {tclk * offset_period + 100n} {offset_volt})

* S2 open in the charge window and while SHARE is high
bclose2 close2    VSS       V = (1 - V(window)) * u(V(VDD) / 2 - V(SHARE))
s2      A         near2     close2    VSS       residue_switch
r2      near2     offset    300

* S1 and S3 open, as between shares in plain mode
s1      TOP       A         VSS       VSS       residue_switch
s3      B         VCM       VSS       VSS       residue_switch
.ends residue
