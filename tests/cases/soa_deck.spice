soa check case for the deck reader
* Model files are not read, whether called as a library or included from the kit.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include soa_cells.spice
.global VDD
.param w1 = 0.42

* supplies
vsup    VDD   0     1.2
vin     IN    0     pulse(0 1.2 1n 100p 100p 5n 10n)

* driver and switch
xdrv    IN    OUT   VDD   0     inverter       $ inverter of the cells file
XSW     IN
* the switch's source
+       OUT   BOOT  0     Sky130_FD_PR__nfet_01v8_lvt w = {w1 * 2} l=0.35  ; boosted switch
xcap    OUT   0     sky130_fd_pr__cap_mim_m3_1 w=2 l=2
c1      OUT   0     10f
xbuf    OUT   Q     gnd   chain length=2

.control
xfake a b c d sky130_fd_pr__nfet_01v8 w=1 l=1
.endc
.end
xafter  a b c d sky130_fd_pr__nfet_01v8 w=1 l=1
