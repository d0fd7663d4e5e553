* Trim range of the first OTA, unity-gain fixture
.include spice/trimcore.spice
* the bias leaf, for the configuration of the drawn core, which lists only trimcore
.include build/netlist/bias.spice

* supplies and reference
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref 0 iref 10u
rref iref 0 100meg
ven enx 0 pwl(0 0 200n 0 200.5n {dvdd})
ren enx en 50

* CMFB clocks, 50 ns period, non-overlapping
vc1 c1x 0 pulse(0 {dvdd} 1n 0.5n 0.5n 22n 50n)
vc1b c1bx 0 pulse({dvdd} 0 1n 0.5n 0.5n 22n 50n)
vc2 c2x 0 pulse(0 {dvdd} 26n 0.5n 0.5n 22n 50n)
vc2b c2bx 0 pulse({dvdd} 0 26n 0.5n 0.5n 22n 50n)
rc1 c1x c1 50
rc1b c1bx c1b 50
rc2 c2x c2 50
rc2b c2bx c2b 50

* code 0, then 127 from 2 us; section 8 high as in normal mode
vcode codex 0 pwl(0 0 2u 0 2.0005u {dvdd})
rb1 codex b1 100
rb2 codex b2 100
rb3 codex b3 100
rb4 codex b4 100
rb5 codex b5 100
rb6 codex b6 100
rb7 codex b7 100
rs8 dvdd s8 100

xbias iref en vbp vbpc vbnc vbn vbl vcm vcmi vdd 0 bias
xcore inp inn outp outn b1 b2 b3 b4 b5 b6 b7 s8 vcm vbp vbpc vbnc vbn vbl c1 c1b c2 c2b en vdd 0 trimcore

* unity-gain fixture; each output returns to the opposite input shifted by vcm - vcmi
einn inn 0 vol='v(outp)-v(vcm)+v(vcmi)'
einp inp 0 vol='v(outn)-v(vcm)+v(vcmi)'
cloadp outp 0 250f
cloadn outn 0 250f

.control
set num_threads=1
save outp outn vcm
echo "trim_range: code 0 until 2 us, code 127 until 3 us"
tran 0.5n 3u

* average the offset over the last clock before each change
let vod = v(outp) - v(outn)
meas tran vos0 avg vod from=1.9u to=1.95u
meas tran vos127 avg vod from=2.9u to=2.95u
let cm_offset = (v(outp) + v(outn))/2 - v(vcm)
meas tran cm0 avg cm_offset from=1.9u to=1.95u
meas tran cm127 avg cm_offset from=2.9u to=2.95u
let vos0_mv = 1000*vos0
let vos127_mv = 1000*vos127
* range: the lesser reach from zero offset towards either end code
let range_mv = min(vos127_mv, -vos0_mv)
* untrimmed offset: the centre of the span between the end codes, which the
* search must reach from either side (the offset near mid code for a linear ladder)
let untrimmed_mv = (vos0_mv + vos127_mv)/2
echo "output common mode error: $&cm0 V at code 0, $&cm127 V at code 127"
echo "vos0_mv = $&vos0_mv"
echo "vos127_mv = $&vos127_mv"
echo "range_mv = $&range_mv"
echo "untrimmed_mv = $&untrimmed_mv"

* Repeat at the tester's 27 C and 1.8 V, same process and sample, for the
* tracking of the reach I_lad/gm1 from the search to the corner
let reach_corner = (vos127 - vos0)/2
set reach_at_corner = $&reach_corner
option temp=27
alter vdd dc=1.8
alter vdvdd dc=1.8
alter @ven[pwl] = [ 0 0 200n 0 200.5n 1.8 ]
alter @vc1[pulse] = [ 0 1.8 1n 0.5n 0.5n 22n 50n ]
alter @vc1b[pulse] = [ 1.8 0 1n 0.5n 0.5n 22n 50n ]
alter @vc2[pulse] = [ 0 1.8 26n 0.5n 0.5n 22n 50n ]
alter @vc2b[pulse] = [ 1.8 0 26n 0.5n 0.5n 22n 50n ]
alter @vcode[pwl] = [ 0 0 2u 0 2.0005u 1.8 ]
tran 0.5n 3u
let vod = v(outp) - v(outn)
meas tran vos0_tester avg vod from=1.9u to=1.95u
meas tran vos127_tester avg vod from=2.9u to=2.95u
let reach_tester = (vos127_tester - vos0_tester)/2
let reach_corner = $reach_at_corner
let reach_tracking_pct = 100*(reach_corner/reach_tester - 1)
let reach_mv = 1000*reach_corner
echo "reach_mv = $&reach_mv"
echo "reach_tracking_pct = $&reach_tracking_pct"
.endc
.end
