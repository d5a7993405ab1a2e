off current per um of width of pfet_01v8_lvt, single and stacked
* -------------------------------------------------------------------
* leakage_per_um.sp  PMOS off current per um at ff, 85 C
* -------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85

* parameters
.param vdd     = 1.32
.param length  = 0.35
.param width   = 2

* supplies
vdd     VDD      0     {vdd}

* single device, gate, source and body at VDD, drain at 0
vsingle DSINGLE  0     0
xsingle DSINGLE  VDD   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w={width} l={length}

* two equal devices in series, both gates at VDD
vstack  DSTACK   0     0
xtop    DSTACK   VDD   MID   VDD   sky130_fd_pr__pfet_01v8_lvt w={width} l={length}
xbottom MID      VDD   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w={width} l={length}

* length and width sweep
* The off current per um changes with width by a factor of up to five, so
* every model bin of width has entries. 0.54 um stands in for the 0.55 um
* bin edge, where the ff models fail their parameter check at L of 2 um and
* more. destroy drops each result, so that a failed op leaves no stale
* value to echo.
.control
set num_threads = 1
foreach length 0.35 0.5 1 2
  foreach width 0.42 0.5 0.54 0.6 0.84 1 1.26 1.68 2 2.52 3 4 5 7 10 20 100
    alterparam length = $length
    alterparam width = $width
    reset
    op
    let single = i(vsingle) * 1e6 / $width
    let stack = i(vstack) * 1e6 / $width
    echo leakage $length $width $&single $&stack
    destroy all
  end
end
echo leakage done
.endc

.end
