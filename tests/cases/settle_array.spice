* test stand-in for the array cells: ideal switches, resistors and capacitors
* The testbench header sets unit_farad, rail_ohm, slow_ohm, slow_weight,
* track_ohm and top_ohm.

.model settle_switch sw vt=0.5 vh=0 ron=0.01 roff=1e10

* S0 between TOP and VCM
.subckt topswitch ON TOP VCM VDD VSS
bclose  close   VSS     V = u(V(ON) - V(VDD) / 2)
sclose  TOP     near    close   VSS     settle_switch
rclose  near    VCM     {top_ohm}
.ends topswitch

* one group of plate switches
* The group whose weight is slow_weight reaches its rails through slow_ohm.
* The input switch scales with the group, so every plate tracks VIN with
* the same time constant.
.subckt settle_plate D EN BST VIN VREFP PLATE VDD VSS weight=1
.param rail = {weight == slow_weight ? slow_ohm : rail_ohm}
bup     up      VSS     V = u(V(EN) - V(VDD) / 2) * u(V(D) - V(VDD) / 2)
bdown   down    VSS     V = u(V(EN) - V(VDD) / 2) * u(V(VDD) / 2 - V(D))
btrack  track   VSS     V = u(V(BST) - V(VDD) / 2)
sup     PLATE   high    up      VSS     settle_switch
rup     high    VREFP   {rail}
sdown   PLATE   low     down    VSS     settle_switch
rdown   low     VSS     {rail}
strack  PLATE   input   track   VSS     settle_switch
rtrack  input   VIN     {track_ohm / weight}
.ends settle_plate

.subckt bpswitch_128 D EN BST VIN VREFP PLATE VDD VSS
xplate  D EN BST VIN VREFP PLATE VDD VSS settle_plate weight=128
.ends bpswitch_128

.subckt bpswitch_64 D EN BST VIN VREFP PLATE VDD VSS
xplate  D EN BST VIN VREFP PLATE VDD VSS settle_plate weight=64
.ends bpswitch_64

.subckt bpswitch_32 D EN BST VIN VREFP PLATE VDD VSS
xplate  D EN BST VIN VREFP PLATE VDD VSS settle_plate weight=32
.ends bpswitch_32

.subckt bpswitch_16 D EN BST VIN VREFP PLATE VDD VSS
xplate  D EN BST VIN VREFP PLATE VDD VSS settle_plate weight=16
.ends bpswitch_16

.subckt bpswitch_8 D EN BST VIN VREFP PLATE VDD VSS
xplate  D EN BST VIN VREFP PLATE VDD VSS settle_plate weight=8
.ends bpswitch_8

.subckt bpswitch_4 D EN BST VIN VREFP PLATE VDD VSS
xplate  D EN BST VIN VREFP PLATE VDD VSS settle_plate weight=4
.ends bpswitch_4

.subckt bpswitch_2 D EN BST VIN VREFP PLATE VDD VSS
xplate  D EN BST VIN VREFP PLATE VDD VSS settle_plate weight=2
.ends bpswitch_2

.subckt bpswitch_1 D EN BST VIN VREFP PLATE VDD VSS
xplate  D EN BST VIN VREFP PLATE VDD VSS settle_plate weight=1
.ends bpswitch_1

* binary array, C_R apart from TOP
.subckt cdac TOP CR_A CR_B BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPT VSS
c7      TOP     BP7     {128 * unit_farad}
c6      TOP     BP6     {64 * unit_farad}
c5      TOP     BP5     {32 * unit_farad}
c4      TOP     BP4     {16 * unit_farad}
c3      TOP     BP3     {8 * unit_farad}
c2      TOP     BP2     {4 * unit_farad}
c1      TOP     BP1     {2 * unit_farad}
c0      TOP     BP0     {unit_farad}
ct      TOP     BPT     {unit_farad}
cr      CR_A    CR_B    {128 * unit_farad}
.ends cdac
