* First OTA loop gain with its integrator load
.include spice/trimcore.spice

* supplies and reference
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref 0 iref 10u
rref iref 0 100meg
ven eny 0 pwl(0 0 200n 0 200.5n {dvdd})
venhold enx eny 0
ren enx en 50

* CMFB clocks; the hold sources park c1 or c2 high with en for .op and .ac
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
efbp fbp 0 vol='v(outn)-v(vcm)+v(vcmi)'
efbn fbn 0 vol='v(outp)-v(vcm)+v(vcmi)'
rfbp fbp fbp2 100k
rfbn fbn fbn2 100k
lfbp fbp2 sump 1n
lfbn fbn2 sumn 1n

* CMFB node hold, open during the transient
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
let ugfs = vector(6)
let pms = vector(6)
let cmpms = vector(6)
let headrooms = vector(6)
let cmerrors = vector(6)
let cmsettled = vector(6)
let run = 0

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

    * settle the CMFB and summing nodes with the clocks running
    alter rhold = 1e12
    alter lfbp = 1e-9
    alter lfbn = 1e-9
    alter vc1hold dc = 0
    alter vc1bhold dc = 0
    alter vc2hold dc = 0
    alter vc2bhold dc = 0
    alter venhold dc = 0
    alter vinjp ac = 0
    alter vinjn ac = 0
    alter iinjp ac = 0
    alter iinjn ac = 0
    alter icmp ac = 0
    alter icmn ac = 0
    tran 0.5n 6u
    * average over a whole clock period, because the DC sink current follows the mean of cmfb
    meas tran cmfb_settled avg xcore.xota.cmfb from=5.95u to=6u
    let cm_offset = (v(outp) + v(outn))/2 - v(vcm)
    meas tran cm_settled avg cm_offset from=5.95u to=6u
    let const.cmsettled[run] = cm_settled
    let dvdd_level = v(dvdd)[length(time)-1]
    let dvdd_low = -dvdd_level

    * hold the settled nodes, park the CMFB clocks in this phase, open the DC return
    alter vhold dc = $&cmfb_settled
    alter rhold = 1
    alter lfbp = 1e9
    alter lfbn = 1e9
    if $phase = 1
      alter vc1hold dc = $&dvdd_level
      alter vc1bhold dc = $&dvdd_low
    else
      alter vc2hold dc = $&dvdd_level
      alter vc2bhold dc = $&dvdd_low
    end
    alter venhold dc = $&dvdd_level
    op
    let const.cmerrors[run] = (v(outp) + v(outn))/2 - v(vcm)
    * the tail's source-drain voltage from nodes alone, which the extracted core keeps
    let const.headrooms[run] = v(vdd) - v(xcore.xota.tail)

    * differential loop gain by voltage and current injection
    alter vinjp ac = 0.5
    alter vinjn ac = -0.5
    ac dec 40 1e5 1e10
    set voltage_plot = $curplot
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

    * common-mode loop gain from the output impedance with the CMFB node free and held
    alter iinjp ac = 0
    alter iinjn ac = 0
    alter icmp ac = 1
    alter icmn ac = 1
    ac dec 40 1e5 1e10
    set free_plot = $curplot
    alter lhold = 1e-9
    ac dec 40 1e5 1e10
    alter lhold = 1e9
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
let cm_worst = vecmax(abs(cmerrors))
echo "output common mode error in the clocked transient and at each operating point, V:"
print cmsettled cmerrors
if cm_worst > 0.02
  echo "Error: output common mode at the operating point is $&cm_worst V from vcm"
else
  let ugf_mhz = vecmin(ugfs)/1e6
  let pm_deg = vecmin(pms)
  let cm_pm_deg = vecmin(cmpms)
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
  print ugfs pms cmpms headrooms
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
  echo "ugf_shift_pct = $&ugf_shift_pct"
  echo "pm_shift_pct = $&pm_shift_pct"
  echo "cm_pm_deg = $&cm_pm_deg"
  echo "tail_vsd_v = $&tail_vsd_v"
end
.endc
.end
