Abetrim latch preamplifier operating point and gain

* supply
vsup vdd 0 {vdd}

* en, sel and strobe through the same source resistance as in the threshold testbench
venable ensrc 0 {dvdd}
renable ensrc en 2.5k
vsel selsrc 0 0
rsel selsrc sel 2.5k
vstrobe strobesrc 0 0
rstrobe strobesrc strobe 2.5k

* both inputs of each path at VDD/2 through 3 kOhm with the OTA's 0.5 pF
vinp2 srcp2 0 {vdd/2} ac 0.5
vinn2 srcn2 0 {vdd/2} ac -0.5
vinp1 srcp1 0 {vdd/2}
vinn1 srcn1 0 {vdd/2}
rinp2 srcp2 inp2 3k
rinn2 srcn2 inn2 3k
rinp1 srcp1 inp1 3k
rinn1 srcn1 inn1 3k
cinp2 inp2 0 0.5p
cinn2 inn2 0 0.5p
cinp1 inp1 0 0.5p
cinn1 inn1 0 0.5p

xdut inp2 inn2 inp1 inn1 sel strobe dec decb en vdd 0 latch
cdec dec 0 79f
cdecb decb 0 27f

.control
set num_threads=1
save srcp2 inp2 inn2 dec decb en xdut.pp xdut.pn xdut.ptail xdut.tailsw xdut.tail i(vsup)

* operating point with en high
echo "latch_preamp: en high"
op
let preamp_cm_v = (v(xdut.pp) + v(xdut.pn)) / 2
let tail_v = v(xdut.ptail)
let switch_v = v(xdut.tailsw)
let switch_pct = 100 * switch_v / (tail_v - switch_v)
let preamp_ua = -i(vsup) * 1e6
print preamp_cm_v tail_v switch_v switch_pct preamp_ua

* differential gain and the input capacitance at inp2 at 1 MHz
ac lin 1 1meg 1meg
let preamp_gain = mag((v(xdut.pp) - v(xdut.pn)) / (v(inp2) - v(inn2)))
let latch_current = (v(srcp2) - v(inp2)) / 3k - j(2 * pi * 1meg * 0.5p) * v(inp2)
let input_ff = imag(latch_current / v(inp2)) / (2 * pi * 1meg) * 1e15
print preamp_gain input_ff

* operating point with en low
echo "latch_preamp: en low"
alter venable dc = 0
op
let off_ua = -i(vsup) * 1e6
let off_pp_v = v(xdut.pp)
let off_pn_v = v(xdut.pn)
let off_dec_v = v(dec)
let off_decb_v = v(decb)
let off_tail_v = v(xdut.ptail)
let off_core_tail_v = v(xdut.tail)
print off_ua off_pp_v off_pn_v off_dec_v off_decb_v off_tail_v off_core_tail_v
.endc

.end
