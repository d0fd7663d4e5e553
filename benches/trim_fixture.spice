* Trim core and bias in a unity-gain fixture, code 0 until 2 us and 127 after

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

xbias iref en vbp vbpc vbnc vbn vbn1 vbl vcm vcmi vdd 0 bias
xcore inp inn outp outn b1 b2 b3 b4 b5 b6 b7 s8 vcm vbp vbpc vbnc vbn1 vbl c1 c1b c2 c2b en vdd 0 trimcore

* unity-gain fixture; each output returns to the opposite input shifted by vcm - vcmi
einn inn 0 vol='v(outp)-v(vcm)+v(vcmi)'
einp inp 0 vol='v(outn)-v(vcm)+v(vcmi)'
cloadp outp 0 250f
cloadn outn 0 250f
