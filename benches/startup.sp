Abetrim start-up: enable with every CMFB and integrator node reset

.include spice/abetrim.spice

* supplies and reference current
vsup vdd 0 {vdd}
vdsup dvdd 0 {dvdd}
iref vdd iref 10u
riref vdd iref 10meg

* clock and enable; en rises at 100 ns after two clocks
vclk clksrc 0 pulse(0 {dvdd} 25n 0.5n 0.5n 24.5n 50n)
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 100n 0 100.5n {dvdd})
ren ensrc en 200
vrst rstsrc 0 pwl(0 0 100n 0 100.5n {dvdd})
rrst rstsrc rst_n 200
vtrim trim_en 0 0

* static mid code 1000000 on the trim pins
vtc1 tc1 0 {dvdd}
vtc2 tc2 0 0
vtc3 tc3 0 0
vtc4 tc4 0 0
vtc5 tc5 0 0
vtc6 tc6 0 0
vtc7 tc7 0 0

* input at mid-scale
vinp inp 0 {0.5*vdd}
vinn inn 0 {0.5*vdd}
rinp inp vinp 200
rinn inn vinn 200

xdut vinp vinn clk iref en rst_n trim_en tc1 tc2 tc3 tc4 tc5 tc6 tc7 bs
+ r1 r2 r3 r4 r5 r6 r7 done vdd dvdd 0 abetrim
cbs bs 0 50f

* common-mode error of each integrator, filtered over two clocks to drop the switching ripple
bcm1 cm1 0 v = abs(0.5 * (v(xdut.v1p) + v(xdut.v1n)) - v(xdut.vcm))
bcm2 cm2 0 v = abs(0.5 * (v(xdut.v2p) + v(xdut.v2n)) - v(xdut.vcm))
rcm1 cm1 cm1f 100k
ccm1 cm1f 0 1p
rcm2 cm2 cm2f 100k
ccm2 cm2f 0 1p

.control
set num_threads=1
* Keep SPICE's truncation tolerance of 7, because the logic's XSPICE devices
* would cut it to 1 for the whole circuit. A run's .spiceinit may set its own.
if $?xtrtol = 0
  set xtrtol=7
end
save v(xdut.xbias.gb) v(cm1f) v(cm2f) v(xdut.vcm) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
tran 1n 6.5u

* start of the constant-gm core: its mirror gate within 5 % of its final value
meas tran core_gate find v(xdut.xbias.gb) at=6.5u
let core_band = 0.95 * core_gate
meas tran t0 when v(xdut.xbias.gb)=core_band rise=1
let core_start_us = (t0 - 100n) * 1e6
if core_gate < 0.3
  echo "Error: the constant-gm core stayed off"
else
  print core_start_us
end

* time after en of the last entry into a 20 mV band
meas tran cm1_end find v(cm1f) at=6.5u
meas tran cm2_end find v(cm2f) at=6.5u
meas tran t1 when v(cm1f)=0.02 fall=last
meas tran t2 when v(cm2f)=0.02 fall=last
let settle_us = (t1 - 100n) * 1e6
if t2 > t1
  let settle_us = (t2 - 100n) * 1e6
end
if cm1_end > 0.02 | cm2_end > 0.02
  echo "Error: an integrator is still off its common mode at 6.5 us"
else
  print settle_us
end
.endc

.end
