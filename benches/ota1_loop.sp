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

* CMFB clocks; the hold sources park them in phase 2, and en high, for .op and .ac
vc1 c1x 0 pulse(0 {dvdd} 1n 0.5n 0.5n 22n 50n)
vc1b c1bx 0 pulse({dvdd} 0 1n 0.5n 0.5n 22n 50n)
vc2 c2y 0 pulse(0 {dvdd} 26n 0.5n 0.5n 22n 50n)
vc2b c2by 0 pulse({dvdd} 0 26n 0.5n 0.5n 22n 50n)
vc2hold c2x c2y 0
vc2bhold c2bx c2by 0
rc1 c1x c1 50
rc1b c1bx c1b 50
rc2 c2x c2 50
rc2b c2bx c2b 50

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

xbias iref en vbp vbpc vbnc vbn vbl vcm vcmi vdd 0 bias
xcore inp inn outp outn b1 b2 b3 b4 b5 b6 b7 s8 vcm vbp vbpc vbnc vbn vbl c1 c1b c2 c2b en vdd 0 trimcore

* loop break at the OTA inputs: series voltage and shunt current injection
vinjp injp sump 0
vinjn injn sumn 0
vsensep injp inp 0
vsensen injn inn 0
iinjp 0 injp 0
iinjn 0 injn 0

* integrator load: Ci1 as two 1 pF halves, Cs1, Cg, Cs2
xcip1 sump outn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcip2 sump outn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcin1 sumn outp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcin2 sumn outp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcs1p sump s1p sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
xcs1n sumn s1n sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
xcgp sump ota2out sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1 m=1
xcgn sumn ota2out sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1 m=1
xcs2p outp s2p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcs2n outn s2n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
vota2 ota2out 0 {vdd/2}
vref ref 0 {vdd/2}

* phase switches: Cs1 on the summing nodes in phase 2, Cs2 on the outputs in phase 1
rphs1p s1p ref 1
rphs1n s1n ref 1
rphs2p s2p ref 1e12
rphs2n s2n ref 1e12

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
+ vinjp#branch vinjn#branch vsensep#branch vsensen#branch @m.xcore.xota.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
setplot const
let ugfs = vector(6)
let pms = vector(6)
let cmpms = vector(6)
let headrooms = vector(6)
let cmerrors = vector(6)
let cmsettled = vector(6)
let run = 0

foreach phase 1 2
  if $phase = 1
    alter rphs1p = 1e12
    alter rphs1n = 1e12
    alter rphs2p = 1
    alter rphs2n = 1
  else
    alter rphs1p = 1
    alter rphs1n = 1
    alter rphs2p = 1e12
    alter rphs2n = 1e12
  end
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

    * hold the settled nodes, park the clocks in phase 2, open the DC return
    alter vhold dc = $&cmfb_settled
    alter rhold = 1
    alter lfbp = 1e9
    alter lfbn = 1e9
    alter vc2hold dc = $&dvdd_level
    alter vc2bhold dc = $&dvdd_low
    alter venhold dc = $&dvdd_level
    op
    let const.cmerrors[run] = (v(outp) + v(outn))/2 - v(vcm)
    let const.headrooms[run] = v(vdd) - v(xcore.xota.tail) - @m.xcore.xota.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]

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
  let tail_headroom_v = vecmin(headrooms)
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
  echo "tail_headroom_v = $&tail_headroom_v"
end
.endc
.end
