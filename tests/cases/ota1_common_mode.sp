* OTA1 output common mode against its CMFB bias
.include spice/trimcore.spice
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

* mid code 1000000, section 8 high as in normal mode
rb1 dvdd b1 100
rb2 0 b2 100
rb3 0 b3 100
rb4 0 b4 100
rb5 0 b5 100
rb6 0 b6 100
rb7 0 b7 100
rs8 dvdd s8 100

xbias iref en vbp vbpc vbnc vbn vbn1 vbl vcm vcmi vdd 0 bias
xcore inp inn outp outn b1 b2 b3 b4 b5 b6 b7 s8 vcm vbp vbpc vbnc vbn1 vbl c1 c1b c2 c2b en vdd 0 trimcore

* unity-gain fixture of the trim range bench
einn inn 0 vol='v(outp)-v(vcm)+v(vcmi)'
einp inp 0 vol='v(outn)-v(vcm)+v(vcmi)'
cloadp outp 0 250f
cloadn outn 0 250f

.control
set num_threads=1
save outp outn vcm vbn1 xcore.xota.cmfb
tran 0.5n 2u

* average over the last whole clock
let cm = (v(outp) + v(outn))/2 - v(vcm)
meas tran cm_avg avg cm from=1.9u to=1.95u
meas tran cmfb_avg avg v(xcore.xota.cmfb) from=1.9u to=1.95u
meas tran vbn1_avg avg v(vbn1) from=1.9u to=1.95u
let cm_offset_mv = 1000*cm_avg
let cmfb_offset_mv = 1000*(cmfb_avg - vbn1_avg)
echo "cm_offset_mv = $&cm_offset_mv"
echo "cmfb_offset_mv = $&cmfb_offset_mv"
.endc
.end
