* test stand-in for the input switch, its bootstrap and S0
* The testbench header sets input_ohm, bump_ohm, peak_volt, dip_volt,
* width_volt and s0_ohm.

.model ron_switch sw vt=0.5 vh=0 ron=1e-3 roff=1e12

.subckt bootstrap ON VIN BST VDD VSS
eboost  BST       VSS       ON        VSS       1
.ends bootstrap

* input switch only, with a bump and a dip in its resistance over VIN
.subckt bpswitch_128 D EN BST VIN VREFP PLATE VDD VSS
binput  PLATE     VIN       I = V(PLATE, VIN) * (1e-12 + u(V(BST) - V(VDD) / 2)
+ / ({input_ohm} + {bump_ohm} * exp(-((V(VIN) - {peak_volt}) / {width_volt}) ** 2)
+ - {bump_ohm} * exp(-((V(VIN) - {dip_volt}) / {width_volt}) ** 2)))
.ends bpswitch_128

.subckt topswitch ON TOP VCM VDD VSS
bclose  close     VSS       V = u(V(ON) - V(VDD) / 2)
sclose  TOP       near      close     VSS       ron_switch
rclose  near      VCM       {s0_ohm}
.ends topswitch
