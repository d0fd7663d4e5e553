Abetrim trim search on the tester, then the offset of OTA1 at the same temperature

.param vsupply={vdd} clkstop=11.525u fixon=11.6u

* supplies and reference current
vsup vdd 0 {vsupply}
vdsup dvdd 0 {vsupply}
iref vdd iref 10u
riref vdd iref 10meg

* clock, held high after clkstop
vclk clkpulse 0 pulse(0 {vsupply} 25n 0.5n 0.5n 24.5n 50n)
bclk clksrc 0 v = time < clkstop ? v(clkpulse) : vsupply
rclk clksrc clk 50

* enable and reset after two clocks
ven ensrc 0 pwl(0 0 100n 0 100.5n {vsupply})
ren ensrc en 200
vrst rstsrc 0 pwl(0 0 100n 0 100.5n {vsupply})
rrst rstsrc rst_n 200

* tester: trim_en after 100 clocks, result read at the 113th rising edge, then driven on trim_code
vtrim trimpulse 0 pwl(0 0 5.1u 0 5.1005u {vsupply} 10.75u {vsupply} 10.7505u 0)
rtrim trimpulse trim_en 200
vcapture capture 0 pwl(0 0 10.7255u 0 10.726u {vsupply})
aresult [r1 r2 r3 r4 r5 r6 r7 capture] [dr1 dr2 dr3 dr4 dr5 dr6 dr7 dcapture] tester_in
aq1 dr1 dcapture null null dq1 null tester_reg
aq2 dr2 dcapture null null dq2 null tester_reg
aq3 dr3 dcapture null null dq3 null tester_reg
aq4 dr4 dcapture null null dq4 null tester_reg
aq5 dr5 dcapture null null dq5 null tester_reg
aq6 dr6 dcapture null null dq6 null tester_reg
aq7 dr7 dcapture null null dq7 null tester_reg
acode [dq1 dq2 dq3 dq4 dq5 dq6 dq7] [tq1 tq2 tq3 tq4 tq5 tq6 tq7] tester_out
.model tester_in adc_bridge(in_low=0.7 in_high=1.0 rise_delay=0.1n fall_delay=0.1n)
.model tester_reg d_dff(clk_delay=0.1n set_delay=0.1n reset_delay=0.1n ic=0 rise_delay=0.1n fall_delay=0.1n)
.model tester_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=0.5n t_fall=0.5n)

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

* unity-gain fixture on OTA1 once the clock has stopped, with the level shift vcm - vcmi
bshiftp fbp 0 v = v(xdut.v1p) - v(xdut.vcm) + v(xdut.vcmi)
bshiftn fbn 0 v = v(xdut.v1n) - v(xdut.vcm) + v(xdut.vcmi)
bfixture fixctl 0 v = time > fixon ? 1 : 0
sfbp fbp xdut.xint1.sumn fixctl 0 fixture_switch
sfbn fbn xdut.xint1.sump fixctl 0 fixture_switch
.model fixture_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)
bvod vod 0 v = v(xdut.v1p) - v(xdut.v1n)

.control
set num_threads=1
save v(vod) v(xdut.v1p) v(xdut.v1n) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(done) v(trim_en)
tran 1n 12.5u

* code read by the tester at the 113th rising edge
meas tran done_v find v(done) at=10.72u
meas tran rv1 find v(r1) at=10.72u
meas tran rv2 find v(r2) at=10.72u
meas tran rv3 find v(r3) at=10.72u
meas tran rv4 find v(r4) at=10.72u
meas tran rv5 find v(r5) at=10.72u
meas tran rv6 find v(r6) at=10.72u
meas tran rv7 find v(r7) at=10.72u
let trim_code = 64 * (rv1 gt 0.85) + 32 * (rv2 gt 0.85) + 16 * (rv3 gt 0.85) + 8 * (rv4 gt 0.85) + 4 * (rv5 gt 0.85) + 2 * (rv6 gt 0.85) + (rv7 gt 0.85)
let done_read = done_v gt 0.85

* input-referred offset in the unity-gain fixture, in normal mode with the stored code
meas tran vod_use avg v(vod) from=12.3u to=12.5u
let search_offset_mv = vod_use * 1000
print trim_code done_read search_offset_mv
.endc

.end
