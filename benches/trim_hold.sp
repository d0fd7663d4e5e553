Abetrim trim code held on the static pins: offset of OTA1 in the trim core
.include spice/trimcore.spice

* supplies and reference
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref vdd iref 10u
riref vdd iref 10meg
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

* code found by the search; section 8 in its normal-mode state
vb1 b1x 0 {code_b1*dvdd}
vb2 b2x 0 {code_b2*dvdd}
vb3 b3x 0 {code_b3*dvdd}
vb4 b4x 0 {code_b4*dvdd}
vb5 b5x 0 {code_b5*dvdd}
vb6 b6x 0 {code_b6*dvdd}
vb7 b7x 0 {code_b7*dvdd}
rb1 b1x b1 100
rb2 b2x b2 100
rb3 b3x b3 100
rb4 b4x b4 100
rb5 b5x b5 100
rb6 b6x b6 100
rb7 b7x b7 100
rs8 dvdd s8 100

* Bias first and the core second, in the macro's order, so that the mismatch
* draw of both equals the one in the search deck
xbias iref en vbp vbpc vbnc vbn vbn1 vbl vcm vcmi vdd 0 bias
xcore inp inn outp outn b1 b2 b3 b4 b5 b6 b7 s8 vcm vbp vbpc vbnc vbn1 vbl c1 c1b c2 c2b en vdd 0 trimcore

* unity-gain fixture; each output returns to the opposite input shifted by vcm - vcmi
einn inn 0 vol='v(outp)-v(vcm)+v(vcmi)'
einp inp 0 vol='v(outn)-v(vcm)+v(vcmi)'
cloadp outp 0 250f
cloadn outn 0 250f

.control
set num_threads=1
save outp outn vcm
tran 0.5n 2u

* average over the last clock
let vod = v(outp) - v(outn)
meas tran vos avg vod from=1.9u to=1.95u
let cm_offset = (v(outp) + v(outn))/2 - v(vcm)
meas tran cm avg cm_offset from=1.9u to=1.95u
let ota_offset_mv = 1000*vos
echo "output common mode error: $&cm V"
echo "ota_offset_mv = $&ota_offset_mv"
.endc
.end
