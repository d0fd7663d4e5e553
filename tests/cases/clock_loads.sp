* Clock line loads of the modulator's leaves

* supplies and rest levels of the signal nets
vsup vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vcmi vcmi 0 0.4
ven en 0 {vdd}
voff off 0 0
vdec dec 0 {vdd}
vdecb decb 0 0

* integrator 1 and 2 switches with their signal nets held
vs1in s1in 0 {vdd/2}
vs1sum s1sum 0 0.4
vs1out s1out 0 {vdd/2}
xsc1 s1in s1in s1sum s1sum s1out s1out s1out s1out vcm vcmi dec decb off off
+ p1 p1b p1d p1db p2 p2b p2d p2db en vdd 0 sc1
xsc2 s1out s1out s1sum s1sum s1out s1out vcm vcmi dec decb
+ p1 p1b p1d p1db p2 p2b p2d p2db en vdd 0 sc2

* latch with OTA2 selected
xlatch vcm vcm vcm vcm off strobe ldec ldecb en vdd 0 latch

* CMFB switches of both OTAs, bias off
vbp vbp 0 {vdd}
vbn vbn 0 0
xota1 vcmi vcmi s1out s1out trimp trimn vcm vbp vbp vbn vbn c1 c1b c2 c2b off vdd 0 ota1
xota2 vcmi vcmi s1out s1out vcm vbp vbp vbn vbn c1 c1b c2 c2b off vdd 0 ota2
rtrimp trimp 0 10k
rtrimn trimn 0 10k

* one edge on each line in turn, true lines rise and complements fall
vp1 p1 0 pwl(0 0 10n 0 10.5n {vdd})
vp1b p1b 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
vp1d p1d 0 pwl(0 0 30n 0 30.5n {vdd})
vp1db p1db 0 pwl(0 {vdd} 40n {vdd} 40.5n 0)
vp2 p2 0 pwl(0 0 50n 0 50.5n {vdd})
vp2b p2b 0 pwl(0 {vdd} 60n {vdd} 60.5n 0)
vp2d p2d 0 pwl(0 0 70n 0 70.5n {vdd})
vp2db p2db 0 pwl(0 {vdd} 80n {vdd} 80.5n 0)
vc1 c1 0 pwl(0 0 90n 0 90.5n {vdd})
vc1b c1b 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
vc2 c2 0 pwl(0 0 110n 0 110.5n {vdd})
vc2b c2b 0 pwl(0 {vdd} 120n {vdd} 120.5n 0)
vstrobe strobe 0 pwl(0 0 130n 0 130.5n {vdd})

* one inverter of 1 um n and 2 um p, the unit of the driver sizes
vunit unit 0 pwl(0 0 140n 0 140.5n {vdd})
xunitn unitout unit 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitp unitout unit vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cunit unitout 0 5f

.control
set num_threads=1
tran 0.01n 150n

* charge of each edge over the swing
meas tran q_p1 integ i(vp1) from=9n to=19n
let load_p1_ff = abs(q_p1) / v(vdd)[0] * 1e15
meas tran q_p1b integ i(vp1b) from=19n to=29n
let load_p1b_ff = abs(q_p1b) / v(vdd)[0] * 1e15
meas tran q_p1d integ i(vp1d) from=29n to=39n
let load_p1d_ff = abs(q_p1d) / v(vdd)[0] * 1e15
meas tran q_p1db integ i(vp1db) from=39n to=49n
let load_p1db_ff = abs(q_p1db) / v(vdd)[0] * 1e15
meas tran q_p2 integ i(vp2) from=49n to=59n
let load_p2_ff = abs(q_p2) / v(vdd)[0] * 1e15
meas tran q_p2b integ i(vp2b) from=59n to=69n
let load_p2b_ff = abs(q_p2b) / v(vdd)[0] * 1e15
meas tran q_p2d integ i(vp2d) from=69n to=79n
let load_p2d_ff = abs(q_p2d) / v(vdd)[0] * 1e15
meas tran q_p2db integ i(vp2db) from=79n to=89n
let load_p2db_ff = abs(q_p2db) / v(vdd)[0] * 1e15
meas tran q_c1 integ i(vc1) from=89n to=99n
let load_c1_ff = abs(q_c1) / v(vdd)[0] * 1e15
meas tran q_c1b integ i(vc1b) from=99n to=109n
let load_c1b_ff = abs(q_c1b) / v(vdd)[0] * 1e15
meas tran q_c2 integ i(vc2) from=109n to=119n
let load_c2_ff = abs(q_c2) / v(vdd)[0] * 1e15
meas tran q_c2b integ i(vc2b) from=119n to=129n
let load_c2b_ff = abs(q_c2b) / v(vdd)[0] * 1e15
meas tran q_strobe integ i(vstrobe) from=129n to=139n
let load_strobe_ff = abs(q_strobe) / v(vdd)[0] * 1e15
meas tran q_unit integ i(vunit) from=139n to=149n
let load_unit_ff = abs(q_unit) / v(vdd)[0] * 1e15
echo "load_unit_ff = $&load_unit_ff"
echo "load_p1_ff = $&load_p1_ff"
echo "load_p1b_ff = $&load_p1b_ff"
echo "load_p1d_ff = $&load_p1d_ff"
echo "load_p1db_ff = $&load_p1db_ff"
echo "load_p2_ff = $&load_p2_ff"
echo "load_p2b_ff = $&load_p2b_ff"
echo "load_p2d_ff = $&load_p2d_ff"
echo "load_p2db_ff = $&load_p2db_ff"
echo "load_c1_ff = $&load_c1_ff"
echo "load_c1b_ff = $&load_c1b_ff"
echo "load_c2_ff = $&load_c2_ff"
echo "load_c2b_ff = $&load_c2b_ff"
echo "load_strobe_ff = $&load_strobe_ff"
.endc
.end
