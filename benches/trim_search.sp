Abetrim trim search on the tester

.param vsupply={vdd}

* supplies and reference current
vsup vdd 0 {vsupply}
vdsup dvdd 0 {vsupply}
iref vdd iref 10u
riref vdd iref 10meg

* clock
vclk clksrc 0 pulse(0 {vsupply} 25n 0.5n 0.5n 24.5n 50n)
rclk clksrc clk 50

* enable and reset after two clocks
ven ensrc 0 pwl(0 0 100n 0 100.5n {vsupply})
ren ensrc en 200
vrst rstsrc 0 pwl(0 0 100n 0 100.5n {vsupply})
rrst rstsrc rst_n 200

* Tester: trim_en 30 clocks after en, result read 113 rising edges later.
* The production procedure waits 100 clocks. Start-up takes about 1 us at tt,
* trim mode shorts OTA1's outputs at each step, and at tt the 8 samples found
* the same codes with either wait, so the shorter one saves run time.
vtrim trimpulse 0 pwl(0 0 1.6u 0 1.6005u {vsupply} 7.25u {vsupply} 7.2505u 0)
rtrim trimpulse trim_en 200
vcapture capture 0 pwl(0 0 7.2255u 0 7.226u {vsupply})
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

* Integrator 2 as its load on the shared nets: sc2 on OTA1's outputs, the clocks
* and the DAC lines. OTA2 is left out to save run time. Trim mode holds OTA1's
* summing nodes at vcmi, so integrator 2's output reaches the search only through
* Cg into held nodes, and its summing nodes and outputs are held at common mode here.
.subckt integrator2 v1p v1n outp outn vcm vcmi vbp vbpc vbnc vbn
+ dec decb p1 p1b p1d p1db p2 p2b p2d p2db c1 c1b c2 c2b en vdd vss
xcaps v1p v1n sump sumn outp outn vcm vcmi dec decb p1 p1b p1d p1db p2 p2b p2d p2db en vdd vss sc2
vsump sump vcmi 0
vsumn sumn vcmi 0
voutp outp vcm 0
voutn outn vcm 0
cwsump sump vss 3f
cwsumn sumn vss 3f
cwoutp outp vss 10f
cwoutn outn vss 10f
.ends integrator2

.control
set num_threads=1
* Keep SPICE's truncation tolerance of 7, because the logic's XSPICE devices
* would cut it to 1 for the whole circuit. A run's .spiceinit may set its own.
if $?xtrtol = 0
  set xtrtol=7
end
save v(xdut.v1p) v(xdut.v1n) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(done) v(trim_en)
+ v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(xdut.b7)
tran 1n 7.25u

* code read by the tester
meas tran done_v find v(done) at=7.22u
meas tran rv1 find v(r1) at=7.22u
meas tran rv2 find v(r2) at=7.22u
meas tran rv3 find v(r3) at=7.22u
meas tran rv4 find v(r4) at=7.22u
meas tran rv5 find v(r5) at=7.22u
meas tran rv6 find v(r6) at=7.22u
meas tran rv7 find v(r7) at=7.22u
let trim_code = 64 * (rv1 gt 0.85) + 32 * (rv2 gt 0.85) + 16 * (rv3 gt 0.85) + 8 * (rv4 gt 0.85) + 4 * (rv5 gt 0.85) + 2 * (rv6 gt 0.85) + (rv7 gt 0.85)
let done_read = done_v gt 0.85

print trim_code done_read

* OTA1's differential output at the latch strobe of each step
let vod_mv = 1000*(v(xdut.v1p) - v(xdut.v1n))
meas tran strobe1_vod_mv find vod_mv at=2.375u
meas tran strobe2_vod_mv find vod_mv at=3.175u
meas tran strobe3_vod_mv find vod_mv at=3.975u
meas tran strobe4_vod_mv find vod_mv at=4.775u
meas tran strobe5_vod_mv find vod_mv at=5.575u
meas tran strobe6_vod_mv find vod_mv at=6.375u
meas tran strobe7_vod_mv find vod_mv at=7.175u

* write the trial code on the ladder for the datasheet, on a 1 ns grid to keep the file small
set wr_singlescale
set wr_vecnames
linearize v(trim_en) v(done) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(xdut.b7)
wrdata search_code.txt v(trim_en) v(done) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(xdut.b7)
.endc

.end
