* Second OTA loop gain with its integrator load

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

xbias iref en vbp vbpc vbnc vbn vbl vcm vcmi vdd 0 bias
xota inp inn outp outn vcm vbp vbpc vbnc vbn c1 c1b c2 c2b en vdd 0 ota2

* loop break at the OTA inputs: series voltage and shunt current injection
vinjp injp sump 0
vinjn injn sumn 0
vsensep injp inp 0
vsensen injn inn 0
iinjp 0 injp 0
iinjn 0 injn 0

* integrator load: Ci2, Cs2 and Cd2 on the summing nodes, Cg and the latch on the outputs
xcip sump outn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
xcin sumn outp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
xcs2p sump s2p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcs2n sumn s2n sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcd2p sump d2p sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1 m=1
xcd2n sumn d2n sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 MF=1 m=1
xcgp outp ota1sum sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1 m=1
xcgn outn ota1sum sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1 m=1
clatchp outp 0 5f
clatchn outn 0 5f
vota1sum ota1sum 0 0.4
vref ref 0 {vdd/2}

* phase switches: Cs2 and Cd2 on the summing nodes in phase 2 only
rphs2p s2p ref 1
rphs2n s2n ref 1
rphd2p d2p ref 1
rphd2n d2n ref 1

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
lhold hold2 xota.cmfb 1e9

* common-mode current injection at the outputs
icmp 0 outp 0
icmn 0 outn 0

.control
set num_threads=1
save outp outn vcm vdd dvdd xota.cmfb xota.tail sump sumn inp inn
+ vinjp#branch vinjn#branch vsensep#branch vsensen#branch @m.xota.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
setplot const
let ugfs = vector(2)
let pms = vector(2)
let cmpms = vector(2)
let cmerrors = vector(2)
let cmsettled = vector(2)
let run = 0

foreach phase 1 2
  echo "ota2_loop: phase $phase"
  if $phase = 1
    let switch_r = 1e12
  else
    let switch_r = 1
  end
  alter rphs2p = $&switch_r
  alter rphs2n = $&switch_r
  alter rphd2p = $&switch_r
  alter rphd2n = $&switch_r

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
  meas tran cmfb_settled avg xota.cmfb from=5.95u to=6u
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

* worst figures over both phases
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
  print ugfs pms cmpms
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
  echo "cm_pm_deg = $&cm_pm_deg"
end
.endc
.end
