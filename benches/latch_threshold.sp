Abetrim latch threshold, hysteresis and strobe delay

* ramp of span_mv either side of zero, step_mv a clock; the trim path uses trim_step_mv
.param period=50n tfirst=25n settle=2 ten=15n
.param span_mv=32 step_mv=0.5 trim_step_mv=2
.param nramp={2*span_mv/step_mv} ntrim={2*span_mv/trim_step_mv}
.param tup={tfirst + settle*period}
.param tdown={tup + nramp*period}
.param ttrimup={tdown + (nramp + settle)*period}
.param ttrimdown={ttrimup + ntrim*period}
.param tend={ttrimdown + (ntrim + 0.5)*period}
.param low_mv={step_mv/2 - span_mv} high_mv={span_mv - step_mv/2}
.param trim_low_mv={trim_step_mv/2 - span_mv} trim_high_mv={span_mv - trim_step_mv/2}
.csparam period={period} tfirst={tfirst} ten={ten} settle={settle} span={span_mv} step={step_mv} trim_step={trim_step_mv}

* supply
vsup vdd 0 {vdd}

* en low until shortly before the first strobe, so that the run starts from a defined state
venable ensrc 0 pwl(0 0 {ten} 0 {ten + 0.5n} {dvdd})
renable ensrc en 2.5k

* strobe through the output resistance of the clock generator's strobe inverter
vstrobe strobesrc 0 pulse(0 {dvdd} {tfirst} 0.5n 0.5n 23n {period})
rstrobe strobesrc strobe 2.5k

* sel low for the normal path, then high for the trim path
vsel selsrc 0 pwl(0 0 {ttrimup - (settle + 0.5)*period} 0 {ttrimup - (settle + 0.5)*period + 0.5n} {dvdd})
rsel selsrc sel 2.5k

* ramps of the differential input, in mV, through the strobe instants
vramp2 ramp2 0 pwl(0 {low_mv} {tup} {low_mv} {tdown - period} {high_mv}
+ {tdown} {high_mv} {ttrimup - (settle + 1)*period} {low_mv})
vramp1 ramp1 0 pwl(0 {trim_low_mv} {ttrimup} {trim_low_mv} {ttrimdown - period} {trim_high_mv}
+ {ttrimdown} {trim_high_mv} {ttrimdown + (ntrim - 1)*period} {trim_low_mv})

* The delay run adds a 1 mV square wave to the threshold that the ramps found.
* The square wave steps in the middle of the reset phase, as OTA2 does.
vmode mode 0 0
vshift shift 0 0
vsquare square 0 pulse(-1 1 {tfirst + 0.75*period} 0.5n 0.5n {period - 0.5n} {2*period})
bdiff2 diff2 0 v = 1m * ((1 - v(mode)) * v(ramp2) + v(mode) * (v(shift) + v(square)))
bdiff1 diff1 0 v = 1m * (1 - v(mode)) * v(ramp1)

* OTA2 and OTA1 outputs about vcm, each through 3 kOhm with its 0.5 pF load
binp2 srcp2 0 v = {vdd/2} + 0.5 * v(diff2)
binn2 srcn2 0 v = {vdd/2} - 0.5 * v(diff2)
binp1 srcp1 0 v = {vdd/2} + 0.5 * v(diff1)
binn1 srcn1 0 v = {vdd/2} - 0.5 * v(diff1)
rinp2 srcp2 inp2 3k
rinn2 srcn2 inn2 3k
rinp1 srcp1 inp1 3k
rinn1 srcn1 inn1 3k
cinp2 inp2 0 0.5p
cinn2 inn2 0 0.5p
cinp1 inp1 0 0.5p
cinn1 inn1 0 0.5p

xdut inp2 inn2 inp1 inn1 sel strobe dec decb en vdd 0 latch

* dec: DAC gates of sc1 (2/2 um) and sc2 (1/1 um), the logic input, 20 fF of wire and the bs pin's 50 fF
* decb: DAC gates of sc1 and sc2 and 20 fF of wire
cdec dec 0 79f
cdecb decb 0 27f

* Sample dec for 5 ns late in each clock, when every decision has settled.
* Each gate pulse has an area of exactly 5 ns, so an integral counts decisions.
vgate gate 0 pulse(0 1 {tfirst + 40n} 0.1n 0.1n 4.9n {period})
blow declow 0 v = v(gate) * (1 - v(dec) / v(vdd))
bhigh dechigh 0 v = v(gate) * v(dec) / v(vdd)

.control
set num_threads=1
save v(dec) v(gate) v(declow) v(dechigh) v(strobe) v(vdd) i(vsup)
let nramp = 2 * span / step
let ntrim = 2 * span / trim_step
let tup = tfirst + settle * period
let tdown = tup + nramp * period
let ttrimup = tdown + (nramp + settle) * period
let ttrimdown = ttrimup + ntrim * period
let tend = ttrimdown + (ntrim + 0.5) * period
tran 0.2n $&tend

* Count decisions over whole clocks from one strobe to the next.
* The lag of the input biases the up and down counts oppositely, so their mean cancels it.
let from = tup
let to = tdown
meas tran low_up integ v(declow) from=$&from to=$&to
let from = to
let to = to + nramp * period
meas tran high_down integ v(dechigh) from=$&from to=$&to
let from = ttrimup
let to = ttrimdown
meas tran trim_low_up integ v(declow) from=$&from to=$&to
let from = to
let to = to + ntrim * period
meas tran trim_high_down integ v(dechigh) from=$&from to=$&to

* supply current while the strobe runs, and with en low before the first strobe
let from = tup
let to = tdown
meas tran supply avg i(vsup) from=$&from to=$&to
let latch_idd_ua = -supply * 1e6
let to = ten - 2n
meas tran supply_off avg i(vsup) from=2n to=$&to
let latch_off_ua = -supply_off * 1e6

let zeros_up = floor(low_up / 5n + 0.5)
let ones_down = floor(high_down / 5n + 0.5)
let trim_zeros_up = floor(trim_low_up / 5n + 0.5)
let trim_ones_down = floor(trim_high_down / 5n + 0.5)
let threshold_up = zeros_up * step - span
let threshold_down = span - ones_down * step
let latch_threshold_mv = (threshold_up + threshold_down) / 2
let latch_hysteresis_mv = (threshold_up - threshold_down) / 2
let trim_threshold_up = trim_zeros_up * trim_step - span
let trim_threshold_down = span - trim_ones_down * trim_step
let trim_threshold_mv = (trim_threshold_up + trim_threshold_down) / 2
print zeros_up ones_down trim_zeros_up trim_ones_down

* Check the sense on the first decision of each ramp, which the counts alone cannot see
let half = v(vdd)[0] / 2
let at = tup + 42.5n
meas tran first_up find v(dec) at=$&at
let at = tdown + 42.5n
meas tran first_down find v(dec) at=$&at
if (first_up gt half) | (first_down lt half)
  echo Error: the first decisions of the ramps have the wrong sense
end

let outside = (zeros_up lt 0.5) | (zeros_up gt nramp - 0.5) | (ones_down lt 0.5) | (ones_down gt nramp - 0.5)
let trim_outside = (trim_zeros_up lt 0.5) | (trim_zeros_up gt ntrim - 0.5) | (trim_ones_down lt 0.5) | (trim_ones_down gt ntrim - 0.5)
if trim_outside
  echo Error: the trim path threshold lies outside the ramp
end
if outside
  echo Error: the latch threshold lies outside the ramp
else
  print latch_threshold_mv latch_hysteresis_mv trim_threshold_mv latch_idd_ua latch_off_ua

  * Decide 1 mV either side of the threshold: down at strobes 2 and 4, up at 3 and 5
  alter vmode dc = 1
  alter vshift dc = $&latch_threshold_mv
  let tstop = tfirst + 6 * period
  tran 0.05n $&tstop
  let half = v(vdd)[0] / 2
  let at = tfirst + 2 * period - 5n
  meas tran delay_fall trig v(strobe) val=$&half rise=1 td=$&at targ v(dec) val=$&half fall=1 td=$&at
  let at = at + period
  meas tran delay_rise trig v(strobe) val=$&half rise=1 td=$&at targ v(dec) val=$&half rise=1 td=$&at
  let delay_fall_ns = delay_fall * 1e9
  let delay_rise_ns = delay_rise * 1e9
  let strobe_delay_ns = delay_fall_ns
  if delay_rise_ns gt delay_fall_ns
    let strobe_delay_ns = delay_rise_ns
  end
  print delay_fall_ns delay_rise_ns strobe_delay_ns
  if strobe_delay_ns gt period * 1e9 / 2
    echo Error: the latch did not decide within half a clock
  end
end
.endc

.end
