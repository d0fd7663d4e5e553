* Trim range of the drawn core and its tracking from 27 C to the corner
.include spice/trimcore.spice
* the bias leaf, which this configuration does not list
.include build/netlist/bias.spice

.include benches/trim_fixture.spice

.control
set num_threads=1
save outp outn vcm
echo "trim_range: code 0 until 2 us, code 127 until 3 us"
tran 0.5n 3u

* reach towards either end code at the corner
let vod = v(outp) - v(outn)
meas tran vos0 avg vod from=1.9u to=1.95u
meas tran vos127 avg vod from=2.9u to=2.95u
let range_mv = 1000*min(vos127, -vos0)
echo "range_mv = $&range_mv"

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
