v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -2340 -1020 0 0 0.6 0.6 {}
T {enable inverter,
minimum size} -2210 -354 0 0 0.2 0.2 {}
T {weak pull-up,
under 1 uA} -1770 -774 0 0 0.2 0.2 {}
T {pulls su low once
the core conducts} -1790 -210 0 1 0.2 0.2 {}
T {pulls MGA's gate down
while su is high} -1530 -74 0 0 0.2 0.2 {}
T {keeps the start-up
quiet} -2030 -214 0 0 0.2 0.2 {}
T {Every OTA current comes from the core, so gm of the input pairs is set by R alone} -1500 -960 0 0 0.2 0.2 {}
T {1.5 uA per square at 10 uA,
the inversion level of
OTA1's pair} -1330 -310 0 1 0.2 0.2 {}
T {four of MGA's size,
so gm of MGA is 1/R} -1070 -310 0 0 0.2 0.2 {}
T {mirror forcing equal
currents, long for matching} -1070 -70 0 0 0.2 0.2 {}
T {4 units of 2.6 kohm
give 10 uA at tt} -765 -800 0 0 0.2 0.2 {}
T {holds the core at
zero current} -790 -74 0 0 0.2 0.2 {}
T {reset switches,
off while en is high} -1410 -774 0 0 0.2 0.2 {}
T {4.2 uA/um, same density
as every PMOS source} -330 -770 0 1 0.2 0.2 {}
T {copies the core current
into the PMOS diode} -330 -70 0 1 0.2 0.2 {}
T {10 uA for the
NMOS cascode bias} -50 -774 0 0 0.2 0.2 {}
T {same density as
the NMOS cascodes} -70 -210 0 1 0.2 0.2 {}
T {triode, sets the folding
nodes near 0.45 V} -70 -70 0 1 0.2 0.2 {}
T {triode, leaves about 0.3 V
on the PMOS sources} 290 -770 0 1 0.2 0.2 {}
T {same density as
the PMOS cascodes} 290 -630 0 1 0.2 0.2 {}
T {copies the core current into
the PMOS cascode stack} 290 -70 0 1 0.2 0.2 {}
T {20 uA replica of the
OTA PMOS currents} 670 -774 0 0 0.2 0.2 {}
T {cascoded replica, so MPR
sees the Vsd of the OTA sources} 670 -634 0 0 0.2 0.2 {}
T {cascoded replica,
so MNB sees the
folding-node voltage} 670 -214 0 0 0.2 0.2 {}
T {same density as the OTA
sinks, so the CMFB
settles at vcm} 650 -70 0 1 0.2 0.2 {}
T {takes the 10 uA
reference, long
for matching} 2170 -80 0 0 0.2 0.2 {}
T {copies 10 uA into the
ladder's PMOS diode} 2330 -74 0 0 0.2 0.2 {}
T {same density as
the ladder source} 2330 -774 0 0 0.2 0.2 {}
T {1.25 kohm units, vcm after 9 of the 18 (VDD/2)
and vcmi after 14 (2VDD/9)} 3040 -880 0 0 0.2 0.2 {}
T {divider switch, about
80 ohm against 22.5 kohm} 2810 -774 0 0 0.2 0.2 {}
T {vcm decoupling} 3515 -180 0 0 0.2 0.2 {}
T {vcmi decoupling, takes
the sampling charge} 3875 -440 0 0 0.2 0.2 {}
T {Replica of one of OTA1's eight sink fingers, fed with an eighth of a folding
node's current. MNM1 adds the trim mirror's share, which follows the reference.} 1140 -980 0 0 0.2 0.2 {}
T {top-source share,
one finger of MTOPP} 1230 -774 0 0 0.2 0.2 {}
T {one finger of the
PMOS cascode} 1230 -634 0 0 0.2 0.2 {}
T {one finger of the
NMOS cascode} 1230 -214 0 0 0.2 0.2 {}
T {one sink finger, so OTA1's
sinks match it at
every corner} 1190 -70 0 1 0.2 0.2 {}
T {tail share, uncascoded so its Vsd
follows the tail's, narrowed to
centre OTA1's output} 1470 -774 0 0 0.2 0.2 {}
T {about 4 uA from the reference
for the trim mirror's share,
as wide as MREF} 1690 -74 0 0 0.2 0.2 {}
N -2340 -900 -2220 -900 {}
N -2220 -900 -1780 -900 {}
N -1780 -900 -1420 -900 {}
N -1420 -900 -1320 -900 {}
N -1320 -900 -780 -900 {}
N -780 -900 -500 -900 {}
N -500 -900 -320 -900 {}
N -320 -900 -60 -900 {}
N -60 -900 120 -900 {}
N 120 -900 300 -900 {}
N 300 -900 660 -900 {}
N 660 -900 1200 -900 {}
N 1200 -900 1440 -900 {}
N 1440 -900 2320 -900 {}
N 2320 -900 2520 -900 {}
N 2520 -900 2800 -900 {}
N -2340 0 -2220 0 {}
N -2220 0 -2040 0 {}
N -2040 0 -1780 0 {}
N -1780 0 -1540 0 {}
N -1540 0 -1320 0 {}
N -1320 0 -1080 0 {}
N -1080 0 -800 0 {}
N -800 0 -320 0 {}
N -320 0 -60 0 {}
N -60 0 140 0 {}
N 140 0 300 0 {}
N 300 0 660 0 {}
N 660 0 920 0 {}
N 920 0 1200 0 {}
N 1200 0 1560 0 {}
N 1560 0 1680 0 {}
N 1680 0 1980 0 {}
N 1980 0 2080 0 {}
N 2080 0 2320 0 {}
N 2320 0 2760 0 {}
N 2760 0 3080 0 {}
N 3080 0 3240 0 {}
N 3240 0 3280 0 {}
N 3280 0 3500 0 {}
N 3500 0 3660 0 {}
N 3660 0 3860 0 {}
N 3860 0 4020 0 {}
N 4020 0 4180 0 {}
N 4180 0 4340 0 {}
N -2220 -900 -2220 -550 {}
N -2220 -350 -2220 0 {}
N -2220 -490 -2220 -450 {}
N -2220 -450 -2220 -410 {}
N -2220 -450 -2140 -450 {}
N -2280 -520 -2260 -520 {}
N -2280 -520 -2280 -450 {}
N -2280 -450 -2280 -380 {}
N -2280 -380 -2260 -380 {}
N -2340 -450 -2280 -450 {}
N -2220 -520 -2180 -520 {}
N -2220 -380 -2180 -380 {}
N -1780 -900 -1780 -830 {}
N -1780 -210 -1780 0 {}
N -1540 -70 -1540 0 {}
N -2040 -210 -2040 0 {}
N -1840 -800 -1820 -800 {}
N -1780 -770 -1780 -600 {}
N -1780 -600 -1780 -400 {}
N -1780 -400 -1780 -330 {}
N -1780 -330 -1780 -270 {}
N -1780 -400 -1600 -400 {}
N -1600 -400 -1600 -100 {}
N -1600 -100 -1580 -100 {}
N -2040 -330 -2040 -270 {}
N -2040 -330 -1780 -330 {}
N -2100 -240 -2080 -240 {}
N -1740 -240 -1720 -240 {}
N -1540 -180 -1540 -130 {}
N -1540 -180 -1320 -180 {}
N -1780 -800 -1740 -800 {}
N -1820 -240 -1780 -240 {}
N -1540 -100 -1500 -100 {}
N -2040 -240 -2000 -240 {}
N -1420 -900 -1420 -830 {}
N -1320 -900 -1320 -370 {}
N -1320 -70 -1320 0 {}
N -1080 -70 -1080 0 {}
N -1480 -800 -1460 -800 {}
N -1420 -770 -1420 -220 {}
N -1420 -220 -1320 -220 {}
N -1320 -310 -1320 -280 {}
N -1320 -280 -1320 -220 {}
N -1320 -220 -1320 -180 {}
N -1320 -180 -1320 -130 {}
N -1280 -100 -1160 -100 {}
N -1160 -100 -1120 -100 {}
N -1080 -160 -1080 -130 {}
N -1160 -160 -1080 -160 {}
N -1160 -160 -1160 -100 {}
N -1080 -420 -1080 -370 {}
N -1080 -310 -1080 -240 {}
N -1140 -340 -1120 -340 {}
N -1140 -340 -1140 -280 {}
N -1080 -340 -1040 -340 {}
N -880 -420 -880 -370 {}
N -880 -310 -880 -240 {}
N -940 -340 -920 -340 {}
N -940 -340 -940 -280 {}
N -880 -340 -840 -340 {}
N -680 -420 -680 -370 {}
N -680 -310 -680 -240 {}
N -740 -340 -720 -340 {}
N -740 -340 -740 -280 {}
N -680 -340 -640 -340 {}
N -480 -420 -480 -370 {}
N -480 -310 -480 -240 {}
N -540 -340 -520 -340 {}
N -540 -340 -540 -280 {}
N -480 -340 -440 -340 {}
N -1080 -240 -1080 -160 {}
N -1080 -160 -1080 -130 {}
N -1080 -420 -880 -420 {}
N -880 -420 -780 -420 {}
N -780 -420 -680 -420 {}
N -680 -420 -640 -420 {}
N -640 -420 -480 -420 {}
N -1080 -240 -1000 -240 {}
N -1000 -240 -880 -240 {}
N -880 -240 -800 -240 {}
N -800 -240 -680 -240 {}
N -680 -240 -480 -240 {}
N -1320 -280 -1260 -280 {}
N -1260 -280 -1200 -280 {}
N -1200 -280 -1140 -280 {}
N -1140 -280 -940 -280 {}
N -940 -280 -740 -280 {}
N -740 -280 -540 -280 {}
N -1280 -340 -1260 -340 {}
N -1260 -340 -1260 -280 {}
N -1420 -800 -1380 -800 {}
N -1360 -340 -1320 -340 {}
N -1360 -100 -1320 -100 {}
N -1080 -100 -1040 -100 {}
N -800 -240 -800 -130 {}
N -800 -70 -800 0 {}
N -860 -100 -840 -100 {}
N -800 -100 -760 -100 {}
N -820 -840 -800 -840 {}
N -820 -740 -800 -740 {}
N -780 -810 -780 -790 {}
N -780 -790 -780 -770 {}
N -820 -640 -800 -640 {}
N -780 -710 -780 -690 {}
N -780 -690 -780 -670 {}
N -820 -540 -800 -540 {}
N -780 -610 -780 -590 {}
N -780 -590 -780 -570 {}
N -780 -900 -780 -870 {}
N -780 -510 -780 -420 {}
N -820 -840 -820 -740 {}
N -820 -740 -820 -640 {}
N -820 -640 -820 -540 {}
N -820 -540 -820 -500 {}
N -500 -900 -500 -830 {}
N -320 -900 -320 -830 {}
N -320 -70 -320 0 {}
N -320 -770 -320 -740 {}
N -320 -740 -320 -700 {}
N -320 -700 -320 -500 {}
N -320 -500 -320 -130 {}
N -320 -740 -240 -740 {}
N -240 -800 -240 -740 {}
N -500 -770 -500 -700 {}
N -500 -700 -320 -700 {}
N -560 -800 -540 -800 {}
N -280 -100 -260 -100 {}
N -500 -800 -460 -800 {}
N -360 -800 -320 -800 {}
N -360 -100 -320 -100 {}
N -320 -500 -200 -500 {}
N -60 -900 -60 -830 {}
N -60 -70 -60 0 {}
N 140 -210 140 0 {}
N -280 -800 -240 -800 {}
N -240 -800 -100 -800 {}
N -60 -770 -60 -500 {}
N -60 -500 -60 -400 {}
N -60 -400 -60 -300 {}
N -60 -300 -60 -270 {}
N -60 -210 -60 -170 {}
N -60 -170 -60 -130 {}
N -20 -240 0 -240 {}
N 0 -240 0 -100 {}
N -20 -100 0 -100 {}
N -60 -300 0 -300 {}
N 0 -300 0 -240 {}
N 140 -400 140 -270 {}
N -60 -400 140 -400 {}
N 80 -240 100 -240 {}
N -60 -800 -20 -800 {}
N -100 -240 -60 -240 {}
N -100 -100 -60 -100 {}
N 140 -240 180 -240 {}
N -60 -500 40 -500 {}
N 120 -900 120 -830 {}
N 300 -900 300 -830 {}
N 300 -70 300 0 {}
N 300 -770 300 -730 {}
N 300 -730 300 -690 {}
N 300 -630 300 -600 {}
N 300 -600 300 -560 {}
N 300 -560 300 -500 {}
N 300 -500 300 -130 {}
N 340 -800 380 -800 {}
N 380 -800 380 -660 {}
N 380 -660 380 -600 {}
N 340 -660 380 -660 {}
N 300 -600 380 -600 {}
N 120 -770 120 -560 {}
N 120 -560 300 -560 {}
N 60 -800 80 -800 {}
N 340 -100 360 -100 {}
N 120 -800 160 -800 {}
N 260 -800 300 -800 {}
N 260 -660 300 -660 {}
N 260 -100 300 -100 {}
N 300 -500 420 -500 {}
N 660 -900 660 -830 {}
N 660 -70 660 0 {}
N 920 -210 920 0 {}
N 600 -800 620 -800 {}
N 380 -660 620 -660 {}
N 660 -770 660 -730 {}
N 660 -730 660 -690 {}
N 660 -630 660 -500 {}
N 660 -500 660 -450 {}
N 660 -450 660 -400 {}
N 660 -400 660 -270 {}
N 600 -240 620 -240 {}
N 660 -210 660 -170 {}
N 660 -170 660 -130 {}
N 660 -400 780 -400 {}
N 780 -400 780 -100 {}
N 700 -100 780 -100 {}
N 920 -450 920 -270 {}
N 660 -450 920 -450 {}
N 860 -240 880 -240 {}
N 660 -800 700 -800 {}
N 660 -660 700 -660 {}
N 660 -240 700 -240 {}
N 620 -100 660 -100 {}
N 920 -240 960 -240 {}
N 660 -500 1000 -500 {}
N 1980 -210 1980 0 {}
N 2080 -70 2080 0 {}
N 2320 -70 2320 0 {}
N 2320 -900 2320 -830 {}
N 2520 -900 2520 -830 {}
N 2080 -400 2080 -330 {}
N 2080 -330 2080 -160 {}
N 2080 -160 2080 -130 {}
N 1840 -400 2080 -400 {}
N 2080 -160 2160 -160 {}
N 2160 -160 2160 -100 {}
N 2120 -100 2160 -100 {}
N 2160 -100 2280 -100 {}
N 2320 -770 2320 -740 {}
N 2320 -740 2320 -600 {}
N 2320 -600 2320 -500 {}
N 2320 -500 2320 -130 {}
N 2240 -740 2320 -740 {}
N 2240 -800 2240 -740 {}
N 2240 -800 2280 -800 {}
N 1980 -330 1980 -270 {}
N 1980 -330 2080 -330 {}
N 2520 -770 2520 -600 {}
N 2320 -600 2520 -600 {}
N 1920 -240 1940 -240 {}
N 2460 -800 2480 -800 {}
N 1980 -240 2020 -240 {}
N 2040 -100 2080 -100 {}
N 2320 -100 2360 -100 {}
N 2320 -800 2360 -800 {}
N 2520 -800 2560 -800 {}
N 2320 -500 2440 -500 {}
N 2800 -900 2800 -830 {}
N 2740 -800 2760 -800 {}
N 2800 -800 2840 -800 {}
N 2760 -700 2780 -700 {}
N 2760 -610 2780 -610 {}
N 2800 -670 2800 -660 {}
N 2800 -660 2800 -640 {}
N 2760 -520 2780 -520 {}
N 2800 -580 2800 -570 {}
N 2800 -570 2800 -550 {}
N 2760 -430 2780 -430 {}
N 2800 -490 2800 -480 {}
N 2800 -480 2800 -460 {}
N 2760 -340 2780 -340 {}
N 2800 -400 2800 -390 {}
N 2800 -390 2800 -370 {}
N 2760 -250 2780 -250 {}
N 2800 -310 2800 -300 {}
N 2800 -300 2800 -280 {}
N 3060 -250 3080 -250 {}
N 3060 -340 3080 -340 {}
N 3040 -310 3040 -300 {}
N 3040 -300 3040 -280 {}
N 3060 -430 3080 -430 {}
N 3040 -400 3040 -390 {}
N 3040 -390 3040 -370 {}
N 3060 -520 3080 -520 {}
N 3040 -490 3040 -470 {}
N 3040 -470 3040 -460 {}
N 3060 -610 3080 -610 {}
N 3040 -580 3040 -570 {}
N 3040 -570 3040 -550 {}
N 3060 -700 3080 -700 {}
N 3040 -670 3040 -660 {}
N 3040 -660 3040 -640 {}
N 3240 -700 3260 -700 {}
N 3240 -610 3260 -610 {}
N 3280 -670 3280 -660 {}
N 3280 -660 3280 -640 {}
N 3240 -520 3260 -520 {}
N 3280 -580 3280 -560 {}
N 3280 -560 3280 -550 {}
N 3240 -430 3260 -430 {}
N 3280 -490 3280 -480 {}
N 3280 -480 3280 -460 {}
N 3240 -340 3260 -340 {}
N 3280 -400 3280 -390 {}
N 3280 -390 3280 -370 {}
N 3240 -250 3260 -250 {}
N 3280 -310 3280 -300 {}
N 3280 -300 3280 -280 {}
N 2800 -770 2800 -750 {}
N 2800 -750 2800 -730 {}
N 2800 -220 2800 -160 {}
N 2800 -160 2900 -160 {}
N 2900 -160 3040 -160 {}
N 3040 -220 3040 -160 {}
N 3040 -790 3040 -730 {}
N 3040 -790 3160 -790 {}
N 3160 -790 3280 -790 {}
N 3280 -790 3280 -730 {}
N 3280 -220 3280 0 {}
N 2760 -700 2760 -610 {}
N 2760 -610 2760 -520 {}
N 2760 -520 2760 -430 {}
N 2760 -430 2760 -340 {}
N 2760 -340 2760 -250 {}
N 2760 -250 2760 0 {}
N 3080 -700 3080 -610 {}
N 3080 -610 3080 -520 {}
N 3080 -520 3080 -430 {}
N 3080 -430 3080 -340 {}
N 3080 -340 3080 -250 {}
N 3080 -250 3080 0 {}
N 3240 -700 3240 -610 {}
N 3240 -610 3240 -520 {}
N 3240 -520 3240 -430 {}
N 3240 -430 3240 -340 {}
N 3240 -340 3240 -250 {}
N 3240 -250 3240 0 {}
N 3000 -470 3040 -470 {}
N 3440 -300 3500 -300 {}
N 3500 -300 3660 -300 {}
N 3660 -300 3740 -300 {}
N 3500 -300 3500 -270 {}
N 3500 -210 3500 0 {}
N 3660 -300 3660 -270 {}
N 3660 -210 3660 0 {}
N 3280 -560 3860 -560 {}
N 3860 -560 4020 -560 {}
N 4020 -560 4180 -560 {}
N 4180 -560 4340 -560 {}
N 4340 -560 4440 -560 {}
N 3860 -560 3860 -530 {}
N 3860 -470 3860 0 {}
N 4020 -560 4020 -530 {}
N 4020 -470 4020 0 {}
N 4180 -560 4180 -530 {}
N 4180 -470 4180 0 {}
N 4340 -560 4340 -530 {}
N 4340 -470 4340 0 {}
N 1200 -900 1200 -830 {}
N 1140 -800 1160 -800 {}
N 1200 -800 1240 -800 {}
N 1200 -770 1200 -730 {}
N 1200 -730 1200 -690 {}
N 1140 -660 1160 -660 {}
N 1200 -660 1240 -660 {}
N 1200 -630 1200 -500 {}
N 1200 -500 1200 -400 {}
N 1200 -400 1200 -270 {}
N 1140 -240 1160 -240 {}
N 1200 -240 1240 -240 {}
N 1200 -210 1200 -170 {}
N 1200 -170 1200 -130 {}
N 1160 -100 1200 -100 {}
N 1200 -400 1320 -400 {}
N 1320 -400 1320 -100 {}
N 1240 -100 1320 -100 {}
N 1200 -70 1200 0 {}
N 1440 -900 1440 -830 {}
N 1380 -800 1400 -800 {}
N 1440 -800 1480 -800 {}
N 1440 -770 1440 -500 {}
N 1200 -500 1440 -500 {}
N 1440 -500 1560 -500 {}
N 1560 -500 1680 -500 {}
N 1680 -500 1740 -500 {}
N 1560 -500 1560 -270 {}
N 1500 -240 1520 -240 {}
N 1560 -240 1600 -240 {}
N 1560 -210 1560 0 {}
N 1680 -500 1680 -130 {}
N 1640 -100 1680 -100 {}
N 1680 -70 1680 0 {}
N 1720 -100 1840 -100 {}
N 1840 -100 1840 -400 {}
C {iopin.sym} 1840 -400 0 1 {name=p1 lab=iref}
C {ipin.sym} -2340 -450 0 0 {name=p2 lab=en}
C {opin.sym} -200 -500 0 0 {name=p3 lab=vbp}
C {opin.sym} 420 -500 0 0 {name=p4 lab=vbpc}
C {opin.sym} 40 -500 0 0 {name=p5 lab=vbnc}
C {opin.sym} 1000 -500 0 0 {name=p6 lab=vbn}
C {opin.sym} 1740 -500 0 0 {name=p7 lab=vbn1}
C {opin.sym} 2440 -500 0 0 {name=p8 lab=vbl}
C {opin.sym} 3740 -300 0 0 {name=p9 lab=vcm}
C {opin.sym} 4440 -560 0 0 {name=p10 lab=vcmi}
C {iopin.sym} -2340 -900 0 1 {name=p11 lab=vdd}
C {iopin.sym} -2340 0 0 1 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -2240 -380 0 0 {name=MINVn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -2240 -520 0 0 {name=MINVp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1300 -340 0 1 {name=MGA W=6.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1100 -340 0 0 {name=MGB W=6.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -340 0 0 {name=MGB2 W=6.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -340 0 0 {name=MGB3 W=6.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -340 0 0 {name=MGB4 W=6.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -100 0 1 {name=MGNA W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -100 0 0 {name=MGNB W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -780 -840 0 0 {name=RG1 W=1.41 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -780 -740 0 0 {name=RG2 W=1.41 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -780 -640 0 0 {name=RG3 W=1.41 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -780 -540 0 0 {name=RG4 W=1.41 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -1800 -800 0 0 {name=MSU1 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1760 -240 0 1 {name=MSU2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1560 -100 0 0 {name=MSU3 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 1 {name=MN1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 -100 0 1 {name=MN2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -800 0 1 {name=MPB W=2.15 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 1 {name=MREF W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=MNL W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -800 0 0 {name=MPL W=2.15 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -800 0 0 {name=MPR W=4.3 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -660 0 0 {name=MPRC W=2.4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 -240 0 0 {name=MNBC W=2.2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 -100 0 1 {name=MNB W=1.8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -800 0 0 {name=MPT1 W=7.1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -800 0 0 {name=MPR1 W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -660 0 0 {name=MPRC1 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -240 0 0 {name=MNBC1 W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -100 0 1 {name=MNB1 W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 1 {name=MNM1 W=2 L=5.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -80 -800 0 0 {name=MPR2 W=2.15 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -40 -240 0 1 {name=MNC W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -40 -100 0 1 {name=MNCL W=1 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -660 0 1 {name=MPC W=1.2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -800 0 1 {name=MPCL W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -240 0 0 {name=MOFF1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -240 0 0 {name=MOFF2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 -240 0 0 {name=MOFF3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -520 -800 0 0 {name=MOFF4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -800 0 0 {name=MOFF5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -820 -100 0 0 {name=MOFF6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -2060 -240 0 0 {name=MOFF7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1440 -800 0 0 {name=MOFF8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -800 0 0 {name=MOFF9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -240 0 0 {name=MOFF10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -800 0 0 {name=MDIV W=40 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2800 -700 0 0 {name=RDIV1 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2800 -610 0 0 {name=RDIV2 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2800 -520 0 0 {name=RDIV3 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2800 -430 0 0 {name=RDIV4 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2800 -340 0 0 {name=RDIV5 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2800 -250 0 0 {name=RDIV6 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3040 -250 2 0 {name=RDIV7 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3040 -340 2 0 {name=RDIV8 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3040 -430 2 0 {name=RDIV9 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3040 -520 2 0 {name=RDIV10 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3040 -610 2 0 {name=RDIV11 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3040 -700 2 0 {name=RDIV12 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3280 -700 0 0 {name=RDIV13 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3280 -610 0 0 {name=RDIV14 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3280 -520 0 0 {name=RDIV15 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3280 -430 0 0 {name=RDIV16 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3280 -340 0 0 {name=RDIV17 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3280 -250 0 0 {name=RDIV18 W=1.41 L=4.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -240 0 0 {name=CCM1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 -240 0 0 {name=CCM2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3860 -500 0 0 {name=CCMI1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4020 -500 0 0 {name=CCMI2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4180 -500 0 0 {name=CCMI3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4340 -500 0 0 {name=CCMI4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -2140 -450 0 1 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -2180 -520 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2180 -380 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1840 -800 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1780 -600 0 0 {name=l5 sig_type=std_logic lab=su}
C {lab_pin.sym} -2100 -240 0 0 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1720 -240 0 1 {name=l7 sig_type=std_logic lab=gb}
C {lab_pin.sym} -1740 -800 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1820 -240 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1500 -100 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2000 -240 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1480 -800 0 0 {name=l12 sig_type=std_logic lab=en}
C {lab_pin.sym} -1040 -340 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -840 -340 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -640 -340 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -440 -340 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -1200 -280 0 0 {name=l17 sig_type=std_logic lab=ga}
C {lab_wire.sym} -1000 -240 0 0 {name=l18 sig_type=std_logic lab=gb}
C {lab_wire.sym} -640 -420 0 0 {name=l19 sig_type=std_logic lab=gs}
C {lab_pin.sym} -1380 -800 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1360 -340 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1360 -100 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1040 -100 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -860 -100 0 0 {name=l24 sig_type=std_logic lab=enb}
C {lab_pin.sym} -760 -100 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_wire.sym} -780 -790 0 0 {name=l26 sig_type=std_logic lab=rg1}
C {lab_wire.sym} -780 -690 0 0 {name=l27 sig_type=std_logic lab=rg2}
C {lab_wire.sym} -780 -590 0 0 {name=l28 sig_type=std_logic lab=rg3}
C {lab_pin.sym} -820 -500 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -560 -800 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} -260 -100 0 1 {name=l31 sig_type=std_logic lab=gb}
C {lab_pin.sym} -460 -800 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 -800 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 -100 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_wire.sym} -60 -170 0 0 {name=l35 sig_type=std_logic lab=xn}
C {lab_pin.sym} 80 -240 0 0 {name=l36 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 -800 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -240 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 -100 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -240 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_wire.sym} 300 -730 0 1 {name=l41 sig_type=std_logic lab=xp}
C {lab_pin.sym} 60 -800 0 0 {name=l42 sig_type=std_logic lab=en}
C {lab_pin.sym} 360 -100 0 1 {name=l43 sig_type=std_logic lab=gb}
C {lab_pin.sym} 160 -800 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -800 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -660 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -100 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -800 0 0 {name=l48 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 660 -730 0 0 {name=l49 sig_type=std_logic lab=rp}
C {lab_pin.sym} 600 -240 0 0 {name=l50 sig_type=std_logic lab=vbnc}
C {lab_wire.sym} 660 -170 0 0 {name=l51 sig_type=std_logic lab=rn}
C {lab_pin.sym} 860 -240 0 0 {name=l52 sig_type=std_logic lab=enb}
C {lab_pin.sym} 700 -800 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -660 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -240 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -100 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -240 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -240 0 0 {name=l58 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2460 -800 0 0 {name=l59 sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 -240 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 -100 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 -100 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 -800 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 -800 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 -800 0 0 {name=l65 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2840 -800 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2800 -660 0 0 {name=l67 sig_type=std_logic lab=r1}
C {lab_wire.sym} 2800 -570 0 0 {name=l68 sig_type=std_logic lab=r2}
C {lab_wire.sym} 2800 -480 0 0 {name=l69 sig_type=std_logic lab=r3}
C {lab_wire.sym} 2800 -390 0 0 {name=l70 sig_type=std_logic lab=r4}
C {lab_wire.sym} 2800 -300 0 0 {name=l71 sig_type=std_logic lab=r5}
C {lab_wire.sym} 3040 -300 0 1 {name=l72 sig_type=std_logic lab=r7}
C {lab_wire.sym} 3040 -390 0 1 {name=l73 sig_type=std_logic lab=r8}
C {lab_wire.sym} 3040 -570 0 1 {name=l74 sig_type=std_logic lab=r10}
C {lab_wire.sym} 3040 -660 0 1 {name=l75 sig_type=std_logic lab=r11}
C {lab_wire.sym} 3280 -660 0 0 {name=l76 sig_type=std_logic lab=r13}
C {lab_wire.sym} 3280 -480 0 0 {name=l77 sig_type=std_logic lab=r15}
C {lab_wire.sym} 3280 -390 0 0 {name=l78 sig_type=std_logic lab=r16}
C {lab_wire.sym} 3280 -300 0 0 {name=l79 sig_type=std_logic lab=r17}
C {lab_wire.sym} 2800 -750 0 0 {name=l80 sig_type=std_logic lab=dtop}
C {lab_wire.sym} 2900 -160 0 0 {name=l81 sig_type=std_logic lab=r6}
C {lab_wire.sym} 3160 -790 0 0 {name=l82 sig_type=std_logic lab=r12}
C {lab_pin.sym} 3000 -470 0 0 {name=l83 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3440 -300 0 0 {name=l84 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1140 -800 0 0 {name=l85 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1240 -800 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1200 -730 0 0 {name=l87 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1140 -660 0 0 {name=l88 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1240 -660 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -240 0 0 {name=l90 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1240 -240 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1200 -170 0 0 {name=l92 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 1160 -100 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -800 0 0 {name=l94 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1480 -800 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -240 0 0 {name=l96 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1600 -240 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 -100 0 0 {name=l98 sig_type=std_logic lab=vss}
