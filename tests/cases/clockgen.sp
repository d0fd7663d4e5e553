* Clock generator timing and run time

* supply (dvdd equals vdd at every corner), clock and enable as in the modulator bench
vdsup dvdd 0 {vdd}
vclk clksrc 0 pulse(0 {dvdd} 25n 0.5n 0.5n 24.5n 50n)
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 100n 0 100.5n {dvdd})
ren ensrc en 200
rmode mode 0 200

xclock clk en mode p1 p1b p1d p1db p2 p2b p2d p2db c1 c1b c2 c2b strobe dvdd 0 clockgen

* gate loads of the leaves (clock_loads at tt) plus the wire loads of the macro
clp1 p1 0 35.4f
clp1b p1b 0 20f
clp1d p1d 0 57.8f
clp1db p1db 0 104.4f
clp2 p2 0 36.1f
clp2b p2b 0 20f
clp2d p2d 0 44.2f
clp2db p2db 0 47.4f
clc1 c1 0 19.1f
clc1b c1b 0 21.3f
clc2 c2 0 18.9f
clc2b c2b 0 21.3f
clstrobe strobe 0 27.2f

.control
set num_threads=1
save dvdd clk en p1 p1b p1d p1db p2 p2b p2d p2db c1 c1b c2 c2b strobe

* run time with the time step of the modulator bench
tran 1n 2u
rusage traniter tranpoints trantime

* timing on a fine step, since the run above steps over the edges
destroy all
tran 10p 600n 0 10p
let half = v(dvdd)[0]/2

* phase 2 to phase 1 after the rising clock edge at 525 ns, then back after 550 ns
meas tran off2_p2 when v(p2)=half fall=1 td=520n
meas tran off2_p2d when v(p2d)=half fall=1 td=520n
meas tran off2_p2b when v(p2b)=half rise=1 td=520n
meas tran off2_p2db when v(p2db)=half rise=1 td=520n
meas tran on1_p1 when v(p1)=half rise=1 td=520n
meas tran on1_p1d when v(p1d)=half rise=1 td=520n
meas tran on1_p1b when v(p1b)=half fall=1 td=520n
meas tran on1_p1db when v(p1db)=half fall=1 td=520n
meas tran off1_p1 when v(p1)=half fall=1 td=545n
meas tran off1_p1d when v(p1d)=half fall=1 td=545n
meas tran off1_p1b when v(p1b)=half rise=1 td=545n
meas tran off1_p1db when v(p1db)=half rise=1 td=545n
meas tran on2_p2 when v(p2)=half rise=1 td=545n
meas tran on2_p2d when v(p2d)=half rise=1 td=545n
meas tran on2_p2b when v(p2b)=half fall=1 td=545n
meas tran on2_p2db when v(p2db)=half fall=1 td=545n
let gap21 = min(min(on1_p1, on1_p1d), min(on1_p1b, on1_p1db)) - max(max(off2_p2, off2_p2d), max(off2_p2b, off2_p2db))
let gap12 = min(min(on2_p2, on2_p2d), min(on2_p2b, on2_p2db)) - max(max(off1_p1, off1_p1d), max(off1_p1b, off1_p1db))
let nonoverlap_ns = min(gap21, gap12) * 1e9

* delayed phases: bottom plate opens first, then the top plate
let lag_ns = min(min(off1_p1d - off1_p1, off1_p1db - off1_p1b), min(on2_p2d - on2_p2, on2_p2db - on2_p2b)) * 1e9

* skew of each complement against its true output
let skew_ns = max(max(abs(on1_p1b - on1_p1), abs(on1_p1db - on1_p1d)), max(abs(on2_p2b - on2_p2), abs(on2_p2db - on2_p2d))) * 1e9

* slowest 10-90 % edge of the integrator phases
let lo = 0.1*v(dvdd)[0]
let hi = 0.9*v(dvdd)[0]
meas tran ra_p1 when v(p1)=lo rise=1 td=520n
meas tran rb_p1 when v(p1)=hi rise=1 td=520n
meas tran fa_p1 when v(p1)=hi fall=1 td=520n
meas tran fb_p1 when v(p1)=lo fall=1 td=520n
meas tran ra_p1b when v(p1b)=lo rise=1 td=520n
meas tran rb_p1b when v(p1b)=hi rise=1 td=520n
meas tran fa_p1b when v(p1b)=hi fall=1 td=520n
meas tran fb_p1b when v(p1b)=lo fall=1 td=520n
meas tran ra_p1d when v(p1d)=lo rise=1 td=520n
meas tran rb_p1d when v(p1d)=hi rise=1 td=520n
meas tran fa_p1d when v(p1d)=hi fall=1 td=520n
meas tran fb_p1d when v(p1d)=lo fall=1 td=520n
meas tran ra_p1db when v(p1db)=lo rise=1 td=520n
meas tran rb_p1db when v(p1db)=hi rise=1 td=520n
meas tran fa_p1db when v(p1db)=hi fall=1 td=520n
meas tran fb_p1db when v(p1db)=lo fall=1 td=520n
meas tran ra_p2 when v(p2)=lo rise=1 td=520n
meas tran rb_p2 when v(p2)=hi rise=1 td=520n
meas tran fa_p2 when v(p2)=hi fall=1 td=520n
meas tran fb_p2 when v(p2)=lo fall=1 td=520n
meas tran ra_p2b when v(p2b)=lo rise=1 td=520n
meas tran rb_p2b when v(p2b)=hi rise=1 td=520n
meas tran fa_p2b when v(p2b)=hi fall=1 td=520n
meas tran fb_p2b when v(p2b)=lo fall=1 td=520n
meas tran ra_p2d when v(p2d)=lo rise=1 td=520n
meas tran rb_p2d when v(p2d)=hi rise=1 td=520n
meas tran fa_p2d when v(p2d)=hi fall=1 td=520n
meas tran fb_p2d when v(p2d)=lo fall=1 td=520n
meas tran ra_p2db when v(p2db)=lo rise=1 td=520n
meas tran rb_p2db when v(p2db)=hi rise=1 td=520n
meas tran fa_p2db when v(p2db)=hi fall=1 td=520n
meas tran fb_p2db when v(p2db)=lo fall=1 td=520n
let edges = vector(16)
let edges[0] = rb_p1 - ra_p1
let edges[1] = fb_p1 - fa_p1
let edges[2] = rb_p1b - ra_p1b
let edges[3] = fb_p1b - fa_p1b
let edges[4] = rb_p1d - ra_p1d
let edges[5] = fb_p1d - fa_p1d
let edges[6] = rb_p1db - ra_p1db
let edges[7] = fb_p1db - fa_p1db
let edges[8] = rb_p2 - ra_p2
let edges[9] = fb_p2 - fa_p2
let edges[10] = rb_p2b - ra_p2b
let edges[11] = fb_p2b - fa_p2b
let edges[12] = rb_p2d - ra_p2d
let edges[13] = fb_p2d - fa_p2d
let edges[14] = rb_p2db - ra_p2db
let edges[15] = fb_p2db - fa_p2db
let edge_ns = vecmax(edges) * 1e9

echo "nonoverlap_ns = $&nonoverlap_ns"
let gap21_ns = gap21 * 1e9
echo "gap21_ns = $&gap21_ns"
let gap12_ns = gap12 * 1e9
echo "gap12_ns = $&gap12_ns"
echo "lag_ns = $&lag_ns"
echo "skew_ns = $&skew_ns"
echo "edge_ns = $&edge_ns"
.endc
.end
