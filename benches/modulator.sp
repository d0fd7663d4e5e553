Abetrim modulator: production trim, then one DC input

* The bench script includes the macro's levels and sets dc_input in FS.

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

* tester: trim_en on the falling edge after 100 clocks, result read at the 113th rising edge
vtrim trimsrc 0 pwl(0 0 5.1u 0 5.1005u {dvdd} 10.75u {dvdd} 10.7505u 0)
rtrim trimsrc trim_en 200
vcapture capture 0 pwl(0 0 10.7255u 0 10.726u {dvdd})
aresult [r1 r2 r3 r4 r5 r6 r7 capture] [dr1 dr2 dr3 dr4 dr5 dr6 dr7 dcapture] tester_in
aq1 dr1 dcapture null null dq1 null tester_reg
aq2 dr2 dcapture null null dq2 null tester_reg
aq3 dr3 dcapture null null dq3 null tester_reg
aq4 dr4 dcapture null null dq4 null tester_reg
aq5 dr5 dcapture null null dq5 null tester_reg
aq6 dr6 dcapture null null dq6 null tester_reg
aq7 dr7 dcapture null null dq7 null tester_reg
acode [dq1 dq2 dq3 dq4 dq5 dq6 dq7] [tcs1 tcs2 tcs3 tcs4 tcs5 tcs6 tcs7] tester_out
rtc1 tcs1 tc1 200
rtc2 tcs2 tc2 200
rtc3 tcs3 tc3 200
rtc4 tcs4 tc4 200
rtc5 tcs5 tc5 200
rtc6 tcs6 tc6 200
rtc7 tcs7 tc7 200
.model tester_in adc_bridge(in_low={0.4*dvdd} in_high={0.6*dvdd} rise_delay=0.1n fall_delay=0.1n)
.model tester_reg d_dff(clk_delay=0.1n set_delay=0.1n reset_delay=0.1n ic=0 rise_delay=0.1n fall_delay=0.1n)
.model tester_out dac_bridge(out_low=0 out_high={dvdd} out_undef={0.5*dvdd} input_load=1f t_rise=0.5n t_fall=0.5n)

* input held from the start, through 200 ohm
vinp inp 0 {0.5*vdd + 0.5*dc_input*vdd}
vinn inn 0 {0.5*vdd - 0.5*dc_input*vdd}
rinp inp vinp 200
rinn inn vinn 200

* record window: 32 settling clocks and 256 averaged clocks
vrec rec 0 pwl(0 0 10.76u 0 10.7605u {vdd} 25.16u {vdd} 25.1605u 0)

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
save v(clk) v(bs) v(inp) v(inn) v(vdd) v(rec) v(done) v(trim_en) i(vsup) i(vdsup)
+ v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
tran 1n 25.2u
rusage traniter tranpoints trantime

* supply current over the conversion
meas tran ivdd avg i(vsup) from=10.8u to=25.15u
meas tran ivddd avg i(vdsup) from=10.8u to=25.15u
let idd_ma = -(ivdd + ivddd) * 1000
print idd_ma

* code read by the tester
meas tran done_v find v(done) at=10.72u
let done_read = done_v / v(vdd)[0]
print done_read
meas tran rv1 find v(r1) at=10.72u
meas tran rv2 find v(r2) at=10.72u
meas tran rv3 find v(r3) at=10.72u
meas tran rv4 find v(r4) at=10.72u
meas tran rv5 find v(r5) at=10.72u
meas tran rv6 find v(r6) at=10.72u
meas tran rv7 find v(r7) at=10.72u
let half = v(vdd)[0] / 2
let trim_code = 64 * (rv1 gt half) + 32 * (rv2 gt half) + 16 * (rv3 gt half) + 8 * (rv4 gt half) + 4 * (rv5 gt half) + 2 * (rv6 gt half) + (rv7 gt half)
print trim_code

* bitstream table for the DC error
linearize v(clk) v(bs) v(inp) v(inn) v(vdd) v(rec)
set wr_singlescale
set wr_vecnames
wrdata bitstream.txt v(clk) v(bs) v(inp) v(inn) v(vdd) v(rec)
.endc

.end
