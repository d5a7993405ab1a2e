inverter chain delay and toggle loop of the gate_test block
* -------------------------------------------------------------------
* gate_test.sp  chain delay and toggle loop of the placer test block
* -------------------------------------------------------------------

* parameters
* vdd comes from the corner, so the deck must not set it. IN rises at
* tin_rise and falls 10 ns later, and only this first pulse is measured.
* CLK rises every 20 ns from tfirst, which leaves the loop's clock to Q,
* delay cell and setup (about 7.5 ns together at the slow corner) more
* than twice their time. RN holds Q clear until trelease. EN falls half a
* period after the last toggle edge, so that D is back at 1 well before
* the two hold edges that follow.
.param trise     = 100p
.param tin_rise  = 1n
.param tin_fall  = 11n
.param tperiod   = 20n
.param tfirst    = 10n
.param trelease  = 4n
.param toggles   = 8
.param holds     = 2
.param tdisable  = {tfirst + (toggles - 0.5) * tperiod}
.param tstop     = {tfirst + (toggles + holds - 0.2) * tperiod}

* supplies
vsup    VDD   0     {vdd}
vss     VSS   0     0

* chain input
vin     IN    0     pulse(0 {vdd} {tin_rise - trise / 2} {trise} {trise} {tin_fall - tin_rise - trise} {tperiod})

* loop controls
vclk    CLK   0     pulse(0 {vdd} {tfirst - trise / 2} {trise} {trise} {tperiod / 2 - trise} {tperiod})
vrn     RN    0     pwl(0 0 {trelease - trise / 2} 0 {trelease + trise / 2} {vdd})
ven     EN    0     pwl(0 {vdd} {tdisable - trise / 2} {vdd} {tdisable + trise / 2} 0)

* device under test
xdut    IN    OUT   CLK   RN    EN    Q     VDD   VSS   gate_test

* loads
xloadq  Q     QB    VDD   VSS   inv

* A 50 ps largest step moved the chain figures by less than 3 ps
* against a 10 ps step.
.tran 50p {tstop} 0 50p

* times and settings for the control block
.csparam supply    = {vdd}
.csparam period    = {tperiod}
.csparam first     = {tfirst}
.csparam in_rise   = {tin_rise}
.csparam in_fall   = {tin_fall}
.csparam in_end    = {tin_rise + tperiod}
.csparam toggles   = {toggles}
.csparam holds     = {holds}

.control
set num_threads = 1
run

* levels
let half   = supply / 2
let low    = supply / 10
let high   = 0.9 * supply
let band   = supply / 10
let errors = 0
let checks = 0

* -------------------------------------------------------------------
* Chain
* -------------------------------------------------------------------
* Each measure starts from a value that no node reaches, and every
* output crossing is looked for only between its own input edge and the
* next, so an output that never switches stops the run.
let in_up      = -99
let in_down    = -99
let out_up     = -99
let out_down   = -99
let up_low     = -99
let up_high    = -99
let down_high  = -99
let down_low   = -99
meas tran in_up     when v(IN)=$&half  rise=1 from=0 to=$&in_fall
meas tran in_down   when v(IN)=$&half  fall=1 from=$&in_rise to=$&in_end
meas tran out_up    when v(OUT)=$&half rise=1 from=$&in_up to=$&in_fall
meas tran out_down  when v(OUT)=$&half fall=1 from=$&in_down to=$&in_end
meas tran up_low    when v(OUT)=$&low  rise=1 from=$&in_up to=$&in_fall
meas tran up_high   when v(OUT)=$&high rise=1 from=$&in_up to=$&in_fall
meas tran down_high when v(OUT)=$&high fall=1 from=$&in_down to=$&in_end
meas tran down_low  when v(OUT)=$&low  fall=1 from=$&in_down to=$&in_end
if in_up < 0 | in_down < 0 | out_up < 0 | out_down < 0
  echo "gate_test chain: OUT did not follow IN, so no chain figures"
  quit 1
end
if up_low < 0 | up_high < 0 | down_high < 0 | down_low < 0
  echo "gate_test chain: OUT did not reach both slew levels, so no out_slew_ns figure"
  quit 1
end

* -------------------------------------------------------------------
* Loop
* -------------------------------------------------------------------
* Read 0 is the clear, a quarter period before the first edge. Reads 1
* to toggles follow the toggle edges, three quarters of a period after
* each, where Q must alternate from 1. The hold edges that follow, with
* EN low, must leave Q at 1.
let reads = 1 + toggles + holds
let k = 0
while k < reads
  if k = 0
    let read_at = first - period / 4
    let wanted  = 0
  else
    let read_at = first + (k - 0.25) * period
    if k <= toggles
      let wanted = k - 2 * floor(k / 2)
    else
      let wanted = 1
    end
  end
  let level = -99
  meas tran level find v(Q) at=$&read_at
  if level < -1
    echo "gate_test read $&k of Q failed, so no toggle_errors figure"
    quit 1
  end
  if abs(level - wanted * supply) > band
    echo "gate_test read $&k of Q gives $&level V, expected $&wanted"
    let errors = errors + 1
  end
  let checks = checks + 1
  let k = k + 1
end

* -------------------------------------------------------------------
* Results
* -------------------------------------------------------------------
if checks <> reads
  echo "gate_test loop made $&checks of its reads, so no toggle_errors figure"
  quit 1
end
let toggle_errors = errors
let chain_rise_ns = (out_up - in_up) * 1e9
let chain_fall_ns = (out_down - in_down) * 1e9
let chain_ns      = (chain_rise_ns + chain_fall_ns) / 2
let out_slew_ns   = (up_high - up_low) * 1e9
if down_low - down_high > up_high - up_low
  let out_slew_ns = (down_low - down_high) * 1e9
end
print toggle_errors
print chain_ns chain_rise_ns chain_fall_ns
print out_slew_ns
.endc

.end
