fan-out of four delays of the logic gates and the delay cell
* -------------------------------------------------------------------
* gates.sp  FO4 delays of inv and nand2, and the delay cell
* -------------------------------------------------------------------

* parameters
* vdd comes from the corner, so the deck must not set it. IN rises at
* tedge1 and falls at tedge2. Each 10 ns window holds about twice the
* delay of the delay cell at the slow corner.
.param trise   = 100p
.param tedge1  = 1n
.param tedge2  = 11n
.param tstop   = 21n
.csparam tedge1 = {tedge1}
.csparam tedge2 = {tedge2}
.csparam tstop  = {tstop}

* supplies
vsup    VDD   0     {vdd}
vss     VSS   0     0

* input ramp
vin     IN    0     pwl(0 0 {tedge1} 0 {tedge1 + trise} {vdd} {tedge2} {vdd} {tedge2 + trise} 0)

* gates loaded by four of their own kind
* Every stage of the chains below sees a fan-out of four, so each one
* receives the edge of a FO4 stage, and the four loads switch with such
* edges as well, which gives their gate-drain coupling its real share.
.subckt inv_fo4 A VDD VSS
xinv    A      Y      VDD    VSS    inv
xl1     Y     L1    VDD   VSS   inv
xl2     Y     L2    VDD   VSS   inv
xl3     Y     L3    VDD   VSS   inv
xl4     Y     L4    VDD   VSS   inv
.ends inv_fo4

.subckt nand2_fo4 A VDD VSS
xnand   A     VDD   Y     VDD   VSS   nand2
xl1     Y     VDD   L1    VDD   VSS   nand2
xl2     Y     VDD   L2    VDD   VSS   nand2
xl3     Y     VDD   L3    VDD   VSS   nand2
xl4     Y     VDD   L4    VDD   VSS   nand2
.ends nand2_fo4

* inverter chain
xinvs   IN     INV_S  VDD    VSS    inv
xinvs1  INV_S  VDD    VSS    inv_fo4
xinvs2  INV_S  VDD    VSS    inv_fo4
xinvs3  INV_S  VDD    VSS    inv_fo4
xinvd   INV_S  INV_A  VDD    VSS    inv
xinvd1  INV_A  VDD    VSS    inv_fo4
xinvd2  INV_A  VDD    VSS    inv_fo4
xinvd3  INV_A  VDD    VSS    inv_fo4
xinv    INV_A  INV_Y  VDD    VSS    inv
xinvl1  INV_Y  VDD    VSS    inv_fo4
xinvl2  INV_Y  VDD    VSS    inv_fo4
xinvl3  INV_Y  VDD    VSS    inv_fo4
xinvl4  INV_Y  VDD    VSS    inv_fo4

* nand2 chain, B held high
xnands  IN     NAND_S VDD    VSS    inv
xnands1 NAND_S VDD    VSS    nand2_fo4
xnands2 NAND_S VDD    VSS    nand2_fo4
xnands3 NAND_S VDD    VSS    nand2_fo4
xnandd  NAND_S VDD    NAND_A VDD    VSS    nand2
xnandd1 NAND_A VDD    VSS    nand2_fo4
xnandd2 NAND_A VDD    VSS    nand2_fo4
xnandd3 NAND_A VDD    VSS    nand2_fo4
xnand   NAND_A VDD    NAND_Y VDD    VSS    nand2
xnandl1 NAND_Y VDD    VSS    nand2_fo4
xnandl2 NAND_Y VDD    VSS    nand2_fo4
xnandl3 NAND_Y VDD    VSS    nand2_fo4
xnandl4 NAND_Y VDD    VSS    nand2_fo4

* delay cell chain
xdels   IN     DEL_S  VDD    VSS    inv
xdels1  DEL_S  VDD    VSS    inv_fo4
xdels2  DEL_S  VDD    VSS    inv_fo4
xdels3  DEL_S  VDD    VSS    inv_fo4
xdeld   DEL_S  DEL_A  VDD    VSS    inv
xdeld1  DEL_A  VDD    VSS    inv_fo4
xdeld2  DEL_A  VDD    VSS    inv_fo4
xdeld3  DEL_A  VDD    VSS    inv_fo4
xdel    DEL_A  DEL_Y  VDD    VSS    delay
xdell1  DEL_Y  VDD    VSS    inv_fo4
xdell2  DEL_Y  VDD    VSS    inv_fo4
xdell3  DEL_Y  VDD    VSS    inv_fo4
xdell4  DEL_Y  VDD    VSS    inv_fo4

.tran 20p {tstop} 0 50p

.control
set num_threads = 1
run

* crossings at half the supply
* Every output crossing is looked for only after its own input crossing
* and before the next input edge, so an output that never switches fails
* its measure, and the figures built on it are never printed.
let half = v(vdd)[0] / 2
meas tran inv_a_up    when v(inv_a)=$&half  rise=1 from=$&tedge1 to=$&tedge2
meas tran inv_y_down  when v(inv_y)=$&half  fall=1 from=$&inv_a_up to=$&tedge2
meas tran inv_a_down  when v(inv_a)=$&half  fall=1 from=$&tedge2 to=$&tstop
meas tran inv_y_up    when v(inv_y)=$&half  rise=1 from=$&inv_a_down to=$&tstop
meas tran nand_a_up   when v(nand_a)=$&half rise=1 from=$&tedge1 to=$&tedge2
meas tran nand_y_down when v(nand_y)=$&half fall=1 from=$&nand_a_up to=$&tedge2
meas tran nand_a_down when v(nand_a)=$&half fall=1 from=$&tedge2 to=$&tstop
meas tran nand_y_up   when v(nand_y)=$&half rise=1 from=$&nand_a_down to=$&tstop
meas tran del_a_up    when v(del_a)=$&half  rise=1 from=$&tedge1 to=$&tedge2
meas tran del_y_up    when v(del_y)=$&half  rise=1 from=$&del_a_up to=$&tedge2
meas tran del_a_down  when v(del_a)=$&half  fall=1 from=$&tedge2 to=$&tstop
meas tran del_y_down  when v(del_y)=$&half  fall=1 from=$&del_a_down to=$&tstop

* delays in ns, rise and fall named by the output edge
let fo4_inv_rise_ns   = (inv_y_up - inv_a_down) * 1e9
let fo4_inv_fall_ns   = (inv_y_down - inv_a_up) * 1e9
let fo4_inv_ns        = (fo4_inv_rise_ns + fo4_inv_fall_ns) / 2
let fo4_nand2_rise_ns = (nand_y_up - nand_a_down) * 1e9
let fo4_nand2_fall_ns = (nand_y_down - nand_a_up) * 1e9
let fo4_nand2_ns      = (fo4_nand2_rise_ns + fo4_nand2_fall_ns) / 2
let delay_rise_ns     = (del_y_up - del_a_up) * 1e9
let delay_fall_ns     = (del_y_down - del_a_down) * 1e9
let delay_ns          = (delay_rise_ns + delay_fall_ns) / 2
print fo4_inv_ns fo4_inv_rise_ns fo4_inv_fall_ns
print fo4_nand2_ns fo4_nand2_rise_ns fo4_nand2_fall_ns
print delay_ns delay_rise_ns delay_fall_ns
.endc

.end
