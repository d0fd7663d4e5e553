* First OTA loop gain with its integrator load
.include spice/trimcore.spice

* supplies and reference
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref 0 iref 10u
rref iref 0 100meg
ven enx 0 {dvdd}
ren enx en 50

* CMFB clocks; the hold sources park c1 or c2 high for .op and .ac
vc1 c1y 0 pulse(0 {dvdd} 1n 0.5n 0.5n 22n 50n)
vc1b c1by 0 pulse({dvdd} 0 1n 0.5n 0.5n 22n 50n)
vc2 c2y 0 pulse(0 {dvdd} 26n 0.5n 0.5n 22n 50n)
vc2b c2by 0 pulse({dvdd} 0 26n 0.5n 0.5n 22n 50n)
vc1hold c1x c1y 0
vc1bhold c1bx c1by 0
vc2hold c2x c2y 0
vc2bhold c2bx c2by 0
rc1 c1x c1 50
rc1b c1bx c1b 50
rc2 c2x c2 50
rc2b c2bx c2b 50

* integrator phases, parked in one configuration for the whole run
* 500 ohm is about the output resistance of the clock generator's drivers.
vphase1 phase1 0 0
bp1 p1x 0 v=v(dvdd)*v(phase1)
bp1b p1bx 0 v=v(dvdd)*(1-v(phase1))
bp1d p1dx 0 v=v(dvdd)*v(phase1)
bp1db p1dbx 0 v=v(dvdd)*(1-v(phase1))
bp2 p2x 0 v=v(dvdd)*(1-v(phase1))
bp2b p2bx 0 v=v(dvdd)*v(phase1)
bp2d p2dx 0 v=v(dvdd)*(1-v(phase1))
bp2db p2dbx 0 v=v(dvdd)*v(phase1)
rp1 p1x p1 500
rp1b p1bx p1b 500
rp1d p1dx p1d 500
rp1db p1dbx p1db 500
rp2 p2x p2 500
rp2b p2bx p2b 500
rp2d p2dx p2d 500
rp2db p2dbx p2db 500

* latch decision, trim mode off, and the input at common mode, through 200 ohm
rdec dvdd dec 200
rdecb decb 0 200
rmode mode 0 200
rshort short 0 200
vinput input 0 {vdd/2}
rvinp input vinp 200
rvinn input vinn 200

* trim code from selector sources set between runs
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0
bb1 b1x 0 v=v(dvdd)*v(sel1)
bb2 b2x 0 v=v(dvdd)*v(sel2)
bb3 b3x 0 v=v(dvdd)*v(sel3)
bb4 b4x 0 v=v(dvdd)*v(sel4)
bb5 b5x 0 v=v(dvdd)*v(sel5)
bb6 b6x 0 v=v(dvdd)*v(sel6)
bb7 b7x 0 v=v(dvdd)*v(sel7)
rb1 b1x b1 100
rb2 b2x b2 100
rb3 b3x b3 100
rb4 b4x b4 100
rb5 b5x b5 100
rb6 b6x b6 100
rb7 b7x b7 100
rs8 dvdd s8 100

xbias iref en vbp vbpc vbnc vbn vbn1 vbl vcm vcmi vdd 0 bias
xcore inp inn outp outn b1 b2 b3 b4 b5 b6 b7 s8 vcm vbp vbpc vbnc vbn1 vbl c1 c1b c2 c2b en vdd 0 trimcore

* loop break at the OTA inputs: series voltage and shunt current injection
vinjp injp sump 0
vinjn injn sumn 0
vsensep injp inp 0
vsensen injn inn 0
iinjp 0 injp 0
iinjn 0 injn 0

* integrator 1 switches and capacitors on the summing nodes and outputs
xsc1 vinp vinn sump sumn outp outn v2p v2n vcm vcmi dec decb mode short
+ p1 p1b p1d p1db p2 p2b p2d p2db en vdd 0 sc1

* integrator 2 switches and capacitors, with OTA2 holding its summing nodes and outputs
xsc2 outp outn sum2p sum2n v2p v2n vcm vcmi dec decb
+ p1 p1b p1d p1db p2 p2b p2d p2db en vdd 0 sc2
vsum2p sum2p vcmi 0
vsum2n sum2n vcmi 0
vout2p v2p vcm 0
vout2n v2n vcm 0

* estimated wire loads of integrator 1, as in the macro
cwsump sump 0 5f
cwsumn sumn 0 5f
cwoutp outp 0 15f
cwoutn outn 0 15f

* DC return with the level shift vcm - vcmi; the inductors open it for .ac
* and hold its current in the clocked run
efbp fbp 0 vol='v(outn)-v(vcm)+v(vcmi)+v(swing)/2'
efbn fbn 0 vol='v(outp)-v(vcm)+v(vcmi)-v(swing)/2'
rfbp fbp fbp2 100k
rfbn fbn fbn2 100k
lfbp fbp2 sump 1e9
lfbn fbn2 sumn 1e9

* Differential output at DC for a sweep of the static transfer: the return
* then holds outp - outn near v(swing), with the CMFB still ideal at DC. The
* current of iswing sets v(swing) across 1 ohm, in place of a voltage source,
* because the extra branch row of a voltage source changes KLU's pivoting, and
* with it OTA2's operating point at ss_hot failed to converge.
iswing 0 swing 0
rswing swing 0 1

* Set the CMFB gate at DC from the charge balance of the ideal switched-capacitor
* CMFB, whose sense capacitors are charged to vcm - vbn in c1. The inductor shorts
* it in .op, opens it in .ac and holds its current in the clocked run. vshift
* moves the output common mode to where the clocked run settles.
bcmfb cmfbx 0 v=v(vbn1)+(v(outp)+v(outn))/2-v(vcm)
vshift cmfbx cmfbw 0
rcmfb cmfbw cmfby 1k
lcmfb cmfby xcore.xota.cmfb 1e9

* CMFB gate hold for the held common-mode AC, open otherwise
vhold hold 0 0
rhold hold hold2 1e12
lhold hold2 xcore.xota.cmfb 1e9

* common-mode current injection at the outputs
icmp 0 outp 0
icmn 0 outn 0

.control
set num_threads=1
save outp outn vcm vdd dvdd xcore.xota.cmfb xcore.xota.tail sump sumn inp inn
+ vinjp#branch vinjn#branch vsensep#branch vsensen#branch
setplot const
let dvdd_level = @vdvdd[dc]
let dvdd_low = -dvdd_level
let ugfs = vector(6)
let pms = vector(6)
let cmpms = vector(6)
let gains = vector(6)
let headrooms = vector(6)
let cmerrors = vector(6)
let gates = vector(6)
let gate_op = 0
let cm_settle = 0
let gate_settle = 0
let run = 0

* Run the clocks for a count of clocks from the operating point of mid code in
* the integrating phase. The switched-capacitor CMFB alone then holds the gate,
* because the inductors keep the currents of that point.
echo "ota1_loop: clocked run, phase 2, code 64"
let period = 50n
let clocks = 40
let stop = clocks*period
let last = stop - period
let half = stop/2
let half_first = half - period
alter vphase1 dc = 0
alter vsel1 dc = 1
tran 0.5n $&const.stop
let cm_offset = (v(outp) + v(outn))/2 - v(vcm)
let gate = v(xcore.xota.cmfb)

* average over a whole clock, because the DC sink current follows the mean of cmfb
meas tran cm_half avg cm_offset from=$&const.half_first to=$&const.half
meas tran cm_clocked avg cm_offset from=$&const.last to=$&const.stop
meas tran gate_clocked avg gate from=$&const.last to=$&const.stop
let cm_start = cm_offset[0]
let const.cm_settle[0] = cm_clocked - cm_start
let const.gate_settle[0] = gate_clocked - gate[0]
echo "output common mode from vcm at the operating point, after half the clocks and at the end:"
echo "$&cm_start V, $&cm_half V, $&cm_clocked V"

* move the operating points to where the clocked run settles
alter vshift dc = $&const.cm_settle

* Use the sparse solver from here, because with KLU the operating points of
* phase 1 on the schematic core fail gmin and source stepping and fall back to
* a transient one.
option sparse

foreach phase 1 2
  let phase1_on = 2 - $phase
  alter vphase1 dc = $&phase1_on
  foreach code 0 64 127
    echo "ota1_loop: phase $phase, code $code"

    * set the code
    let bit = floor($code/64) - 2*floor($code/128)
    alter vsel1 dc = $&bit
    let bit = floor($code/32) - 2*floor($code/64)
    alter vsel2 dc = $&bit
    let bit = floor($code/16) - 2*floor($code/32)
    alter vsel3 dc = $&bit
    let bit = floor($code/8) - 2*floor($code/16)
    alter vsel4 dc = $&bit
    let bit = floor($code/4) - 2*floor($code/8)
    alter vsel5 dc = $&bit
    let bit = floor($code/2) - 2*floor($code/4)
    alter vsel6 dc = $&bit
    let bit = $code - 2*floor($code/2)
    alter vsel7 dc = $&bit

    * park the CMFB clocks in this phase
    alter vc1hold dc = 0
    alter vc1bhold dc = 0
    alter vc2hold dc = 0
    alter vc2bhold dc = 0
    if $phase = 1
      alter vc1hold dc = $&const.dvdd_level
      alter vc1bhold dc = $&const.dvdd_low
    else
      alter vc2hold dc = $&const.dvdd_level
      alter vc2bhold dc = $&const.dvdd_low
    end

    * operating point set by the circuit
    op
    let const.cmerrors[run] = (v(outp) + v(outn))/2 - v(vcm)
    let const.gate_op[0] = v(xcore.xota.cmfb)
    let const.gates[run] = v(xcore.xota.cmfb)
    * the tail's source-drain voltage from nodes alone, which the extracted core keeps
    let const.headrooms[run] = v(vdd) - v(xcore.xota.tail)

    * differential loop gain by voltage and current injection
    alter vinjp ac = 0.5
    alter vinjn ac = -0.5
    ac dec 40 1e5 1e10
    set voltage_plot = $curplot
    ac lin 1 1e3 1e3
    let gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
    let const.gains[run] = gain_db
    alter vinjp ac = 0
    alter vinjn ac = 0
    alter iinjp ac = 0.5
    alter iinjn ac = -0.5
    ac dec 40 1e5 1e10
    let tv = -({$voltage_plot}.v(sump) - {$voltage_plot}.v(sumn))/({$voltage_plot}.v(inp) - {$voltage_plot}.v(inn))
    let ti = (i(vinjp) - i(vinjn))/(i(vsensep) - i(vsensen))
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)

    * keep the curve of mid code in the integrating phase for the datasheet
    if $phase = 2
      if $code = 64
        set wr_singlescale
        set wr_vecnames
        wrdata loop_gain.txt loop_db loop_phase
        unset wr_singlescale
        unset wr_vecnames
      end
    end

    meas ac ugf when loop_db=0 fall=1
    meas ac phase_at_ugf find loop_phase at=ugf
    let const.ugfs[run] = ugf
    let const.pms[run] = 180 + phase_at_ugf

    * common-mode loop gain from the output impedance with the CMFB gate free and held
    alter iinjp ac = 0
    alter iinjn ac = 0
    alter icmp ac = 1
    alter icmn ac = 1
    ac dec 40 1e5 1e10
    set free_plot = $curplot
    alter vhold dc = $&const.gate_op
    alter rhold = 1
    alter lhold = 1e-9
    ac dec 40 1e5 1e10
    alter rhold = 1e12
    alter lhold = 1e9
    alter icmp ac = 0
    alter icmn ac = 0
    let cm_loop = (v(outp) + v(outn))/({$free_plot}.v(outp) + {$free_plot}.v(outn)) - 1
    let cm_db = db(cm_loop)
    let cm_phase = 180/pi*cph(cm_loop)
    meas ac cm_ugf when cm_db=0 fall=1
    meas ac cm_phase_at_ugf find cm_phase at=cm_ugf
    let const.cmpms[run] = 180 + cm_phase_at_ugf
    let const.run = run + 1
  end
end

* worst figures over phases and codes
setplot const
let cm_op_error_mv = 1000*vecmax(abs(cmerrors))
let cm_settle_mv = 1000*abs(cm_settle)
let cmfb_settle_mv = 1000*abs(gate_settle)
echo "output common mode from vcm and CMFB gate at each operating point, V:"
print cmerrors gates
echo "cm_op_error_mv = $&cm_op_error_mv"
echo "cm_settle_mv = $&cm_settle_mv"
echo "cmfb_settle_mv = $&cmfb_settle_mv"
if cm_op_error_mv > 20
  echo "Error: output common mode at an operating point is $&cm_op_error_mv mV from vcm"
else
  if cm_settle_mv > 20
    echo "Error: output common mode in the clocked run settles $&cm_settle_mv mV from the operating point"
  else
    let ugf_mhz = vecmin(ugfs)/1e6
    let pm_deg = vecmin(pms)
    let cm_pm_deg = vecmin(cmpms)
    let dc_gain_db = vecmin(gains)
    let tail_vsd_v = vecmin(headrooms)
    let ugf_shift = vector(4)
    let pm_shift = vector(4)
    let ugf_shift[0] = abs(ugfs[0]/ugfs[1] - 1)
    let ugf_shift[1] = abs(ugfs[2]/ugfs[1] - 1)
    let ugf_shift[2] = abs(ugfs[3]/ugfs[4] - 1)
    let ugf_shift[3] = abs(ugfs[5]/ugfs[4] - 1)
    let pm_shift[0] = abs(pms[0]/pms[1] - 1)
    let pm_shift[1] = abs(pms[2]/pms[1] - 1)
    let pm_shift[2] = abs(pms[3]/pms[4] - 1)
    let pm_shift[3] = abs(pms[5]/pms[4] - 1)
    let ugf_shift_pct = 100*vecmax(ugf_shift)
    let pm_shift_pct = 100*vecmax(pm_shift)
    print ugfs pms cmpms gains headrooms
    echo "ugf_mhz = $&ugf_mhz"
    echo "pm_deg = $&pm_deg"
    echo "ugf_shift_pct = $&ugf_shift_pct"
    echo "pm_shift_pct = $&pm_shift_pct"
    echo "cm_pm_deg = $&cm_pm_deg"
    echo "dc_gain_db = $&dc_gain_db"
    echo "tail_vsd_v = $&tail_vsd_v"
  end
end
.endc
.end
