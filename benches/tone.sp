Abetrim tone: a coherent differential sine with the trimmed code on the static pins

* The bench script includes the macro's levels and sets the code found by the
* search deck, tone_bin, record_clocks, settle_clocks, amplitude in FS and
* tone_phase in rad.

* tone on the clock's grid, and the record window after settling
.param tone_freq = {tone_bin * 20e6 / record_clocks}
.param record_start = {100e-9 + settle_clocks * 50e-9 + 10e-9}
.param record_end = {record_start + record_clocks * 50e-9}
.csparam stop_time = {record_end + 40e-9}

* supplies and reference current
vsup vdd 0 {vdd}
vdsup dvdd 0 {dvdd}
iref vdd iref 10u
riref vdd iref 10meg

* 20 MHz clock through its driver resistance, rising edges at 25 ns + k * 50 ns
vclk clksrc 0 pulse(0 {dvdd} 25n 0.5n 0.5n 24.5n 50n)
rclk clksrc clk 50

* enable and reset rise on a falling edge, after two clocks with en low
ven ensrc 0 pwl(0 0 100n 0 100.5n {dvdd})
ren ensrc en 200
vrst rstsrc 0 pwl(0 0 100n 0 100.5n {dvdd})
rrst rstsrc rst_n 200

* trim mode off, and the code on the static pins as the tester left it
rtrim trim_en 0 200
vtc1 tcs1 0 {code_b1*dvdd}
vtc2 tcs2 0 {code_b2*dvdd}
vtc3 tcs3 0 {code_b3*dvdd}
vtc4 tcs4 0 {code_b4*dvdd}
vtc5 tcs5 0 {code_b5*dvdd}
vtc6 tcs6 0 {code_b6*dvdd}
vtc7 tcs7 0 {code_b7*dvdd}
rtc1 tcs1 tc1 200
rtc2 tcs2 tc2 200
rtc3 tcs3 tc3 200
rtc4 tcs4 tc4 200
rtc5 tcs5 tc5 200
rtc6 tcs6 tc6 200
rtc7 tcs7 tc7 200

* differential sine from time zero, amplitude*vdd peak differential, through 200 ohm;
* the source takes its phase in degrees
vinp inp 0 sin({0.5*vdd} {0.5*amplitude*vdd} {tone_freq} 0 0 {tone_phase*180/3.14159265358979})
vinn inn 0 sin({0.5*vdd} {-0.5*amplitude*vdd} {tone_freq} 0 0 {tone_phase*180/3.14159265358979})
rinp inp vinp 200
rinn inn vinn 200

* record window: rises 10 ns after the falling edge that ends the settling
vrec rec 0 pwl(0 0 {record_start} 0 {record_start+0.5n} {vdd} {record_end} {vdd} {record_end+0.5n} 0)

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

.control
set num_threads=1
* Keep SPICE's truncation tolerance of 7, because the logic's XSPICE devices
* would cut it to 1 for the whole circuit. A run's .spiceinit may set its own.
if $?xtrtol = 0
  set xtrtol=7
end
save v(clk) v(bs) v(inp) v(inn) v(vdd) v(rec)
+ v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
tran 1n $&stop_time
rusage traniter tranpoints trantime

* decisions and integrator outputs on a 1 ns grid
linearize v(clk) v(bs) v(inp) v(inn) v(vdd) v(rec) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
set wr_singlescale
set wr_vecnames
wrdata tone_table.txt v(clk) v(bs) v(inp) v(inn) v(vdd) v(rec)
+ v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.endc

.end
