Abetrim trim code held on the static pins: offset of OTA1 and threshold of the latch

.param vsupply={vdd} clkstop=2.025u fixon=2.1u fixoff=3.0u clkrestart=3.0375u
.param forceon=3.1u forceoff=8.15u

* supplies and reference current
vsup vdd 0 {vsupply}
vdsup dvdd 0 {dvdd}
iref vdd iref 10u
riref vdd iref 10meg

* clock, held high while the fixture is closed
vclk clkpulse 0 pulse(0 {dvdd} 25n 0.5n 0.5n 24.5n 50n)
bclk clksrc 0 v = (time < clkstop) || (time > clkrestart) ? v(clkpulse) : v(dvdd)
rclk clksrc clk 50

* enable and reset after two clocks; trim_en stays low
ven ensrc 0 pwl(0 0 100n 0 100.5n {dvdd})
ren ensrc en 200
vrst rstsrc 0 pwl(0 0 100n 0 100.5n {dvdd})
rrst rstsrc rst_n 200
vtrim trim_en 0 0

* code found by the search, on the static pins
vtc1 tq1 0 {code_b1*dvdd}
vtc2 tq2 0 {code_b2*dvdd}
vtc3 tq3 0 {code_b3*dvdd}
vtc4 tq4 0 {code_b4*dvdd}
vtc5 tq5 0 {code_b5*dvdd}
vtc6 tq6 0 {code_b6*dvdd}
vtc7 tq7 0 {code_b7*dvdd}
rtc1 tq1 tc1 200
rtc2 tq2 tc2 200
rtc3 tq3 tc3 200
rtc4 tq4 tc4 200
rtc5 tq5 tc5 200
rtc6 tq6 tc6 200
rtc7 tq7 tc7 200

* input at mid-scale
vinp inp 0 {0.5*vsupply}
vinn inn 0 {0.5*vsupply}
rinp inp vinp 200
rinn inn vinn 200

xdut vinp vinn clk iref en rst_n trim_en tc1 tc2 tc3 tc4 tc5 tc6 tc7 bs
+ r1 r2 r3 r4 r5 r6 r7 done vdd dvdd 0 abetrim

* next-stage loads on the outputs
cbs bs 0 50f
cdone done 0 20f
cr1 r1 0 20f
cr2 r2 0 20f
cr3 r3 0 20f
cr4 r4 0 20f
cr5 r5 0 20f
cr6 r6 0 20f
cr7 r7 0 20f

* unity-gain fixture on OTA1 while the clock is stopped, with the level shift vcm - vcmi
bshiftp fbp 0 v = v(xdut.v1p) - v(xdut.vcm) + v(xdut.vcmi)
bshiftn fbn 0 v = v(xdut.v1n) - v(xdut.vcm) + v(xdut.vcmi)
bfixture fixctl 0 v = (time > fixon) && (time < fixoff) ? 1 : 0
sfbp fbp xdut.xint1.sumn fixctl 0 fixture_switch
sfbn fbn xdut.xint1.sump fixctl 0 fixture_switch
.model fixture_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)
bvod vod 0 v = v(xdut.v1p) - v(xdut.v1n)

* Force the latch inputs through 1 ohm, stronger than OTA2's output stage.
* The ramp moves 1 mV a clock, 48 decisions up from -23.5 mV, then 48 down.
vramp ramp 0 pwl(0 -23.5m 3.325u -23.5m 5.675u 23.5m 5.725u 23.5m 8.075u -23.5m)
bforcep v2fp 0 v = v(xdut.vcm) + 0.5 * v(ramp)
bforcen v2fn 0 v = v(xdut.vcm) - 0.5 * v(ramp)
bforce forcectl 0 v = (time > forceon) && (time < forceoff) ? 1 : 0
sforcep v2fp xdut.v2p forcectl 0 force_switch
sforcen v2fn xdut.v2n forcectl 0 force_switch
.model force_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* fraction of each clock that the decision is low or high
blow declow 0 v = 1 - v(bs) / v(dvdd)
bhigh dechigh 0 v = v(bs) / v(dvdd)

.control
save v(vod) v(bs) v(declow) v(dechigh) v(ramp)
tran 1n 8.15u

* input-referred offset of OTA1 with the held code
meas tran vod_hold avg v(vod) from=2.8u to=3.0u
let ota_offset_mv = vod_hold * 1000

* Count decisions over whole clocks, each window from mid-clock to mid-clock.
* The up and down counts are biased oppositely by the latch delay, so the mean cancels it.
meas tran low_up integ v(declow) from=3.35u to=5.75u
meas tran high_down integ v(dechigh) from=5.75u to=8.15u
let zeros_up = low_up / 50n
let ones_down = high_down / 50n
let threshold_up = -23.5 + zeros_up - 0.5
let threshold_down = 23.5 - ones_down + 0.5
let latch_threshold_mv = (threshold_up + threshold_down) / 2
print ota_offset_mv zeros_up ones_down latch_threshold_mv
if (zeros_up lt 0.5) | (zeros_up gt 47.5) | (ones_down lt 0.5) | (ones_down gt 47.5)
  echo Error: the latch threshold lies outside the ramp
end
.endc

.end
