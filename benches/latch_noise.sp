Abetrim latch input-referred noise

* input_cm is OTA2's output common mode in its integrating phase, given by the model bench.
* The bench's own resistors are noiseless, so that only the leaf's devices count.
.csparam input_cm={input_cm}

* supply
vsup vdd 0 {vdd}

* en high and the normal path selected
venable ensrc 0 {dvdd}
renable ensrc en 2.5k noisy=0
vsel selsrc 0 0
rsel selsrc sel 2.5k noisy=0

* strobe low (precharge) for .op, .ac and .noise, so the preamplifier sits at its
* linear operating point; the transient raises it once at 5 ns
vstrobe strobesrc 0 pulse(0 {dvdd} 5n 0.5n 0.5n 23n 50n)
rstrobe strobesrc strobe 2.5k noisy=0

* differential input about OTA2's output common mode, through 3 kOhm with OTA2's 0.5 pF
vdiff diff 0 dc 0 ac 1
binp2 srcp2 0 v = {input_cm} + 0.5 * v(diff)
binn2 srcn2 0 v = {input_cm} - 0.5 * v(diff)
vinp1 srcp1 0 {input_cm}
rinp2 srcp2 inp2 3k noisy=0
rinn2 srcn2 inn2 3k noisy=0
rinp1 srcp1 inp1 3k noisy=0
rinn1 srcp1 inn1 3k noisy=0
cinp2 inp2 0 0.5p
cinn2 inn2 0 0.5p
cinp1 inp1 0 0.5p
cinn1 inn1 0 0.5p

xdut inp2 inn2 inp1 inn1 sel strobe dec decb en vdd 0 latch

* decision loads as in the threshold testbench
cdec dec 0 79f
cdecb decb 0 27f

.control
set num_threads=1
save vdd strobe inp2 inn2 xdut.pp xdut.pn xdut.on xdut.op
+ @m.xdut.xminp.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xminn.msky130_fd_pr__nfet_01v8[gm]

setplot const
let regen_level = 0

* preamplifier operating point with the strobe low
op
let preamp_cm_v = (v(xdut.pp) + v(xdut.pn)) / 2
let input_cm_v = (v(inp2) + v(inn2)) / 2
let load_vth_v = abs(@m.xdut.xmloadp.msky130_fd_pr__pfet_01v8[vth])
let const.regen_level[0] = v(vdd) - load_vth_v
print input_cm_v preamp_cm_v load_vth_v

* preamplifier gain at 100 kHz, where the input is quasi-static
ac lin 1 100k 100k
let preamp_gain = mag(v(xdut.pp) - v(xdut.pn))
print preamp_gain

* Integrate the core input pair's gm from the strobe edge until the core outputs'
* common mode has fallen by the load threshold, where regeneration takes over.
* A 1 mV input makes the nominal die decide promptly after that window.
alter vdiff dc = 1m
tran 5p 9n
let half = v(strobe)[length(time)-1] / 2
let core_cm = (v(xdut.on) + v(xdut.op)) / 2
let core_gm = (@m.xdut.xminp.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xminn.msky130_fd_pr__nfet_01v8[gm]) / 2
meas tran strobe_edge when v(strobe)=$&half rise=1
meas tran regen_start when core_cm=$&const.regen_level fall=1
meas tran core_gm_integral integ core_gm from=$&strobe_edge to=$&regen_start
let core_window_ns = (regen_start - strobe_edge) * 1e9
let core_gm_integral_ff = core_gm_integral * 1e15
print core_window_ns core_gm_integral_ff
alter vdiff dc = 0

* Output noise of the preamplifier with the strobe low, over 1 kHz to 10 GHz.
* .noise needs the sparse solver.
option sparse
delete all
noise v(xdut.pp,xdut.pn) vdiff dec 20 1e3 1e10
setplot
let preamp_noise_uv = onoise_total * 1e6
print preamp_noise_uv
.endc

.end
