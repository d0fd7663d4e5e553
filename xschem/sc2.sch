v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second integrator switches and capacitors} 100 -260 0 0 0.6 0.6 {}
T {Sampling capacitor Cs2p} 100 30 0 0 0.4 0.4 {}
T {OTA1 output swing} 320 175 0 0 0.2 0.2 {}
T {As tsp} 320 315 0 0 0.2 0.2 {}
T {2 units of 125 fF} 1000 0 0 0 0.2 0.2 {}
T {DAC capacitor Cd2p} 100 470 0 0 0.4 0.4 {}
T {Half of tsp, sized for one unit,
so Cd2 at half a unit settles faster} 320 685 0 0 0.2 0.2 {}
T {DAC to vdd, 63 fF} 771 646 0 0 0.2 0.2 {}
T {DAC to vss} 771 746 0 0 0.2 0.2 {}
T {63 fF, so that Cd2/Ci2 is 0.125
with integrator 2 scaled by one half} 1000 540 0 0 0.2 0.2 {}
T {0.31 pF,
opens first} 1271 776 0 0 0.2 0.2 {}
T {Crossed into sumn} 1490 726 0 1 0.2 0.2 {}
T {Sampling capacitor Cs2n} 100 910 0 0 0.4 0.4 {}
T {OTA1 output swing} 320 1055 0 0 0.2 0.2 {}
T {As tsn} 320 1195 0 0 0.2 0.2 {}
T {2 units of 125 fF} 1000 880 0 0 0.2 0.2 {}
T {DAC capacitor Cd2n} 100 1350 0 0 0.4 0.4 {}
T {Half of tsn, sized for one unit,
so Cd2 at half a unit settles faster} 320 1565 0 0 0.2 0.2 {}
T {DAC to vdd, 63 fF} 771 1526 0 0 0.2 0.2 {}
T {DAC to vss} 771 1626 0 0 0.2 0.2 {}
T {63 fF, so that Cd2/Ci2 is 0.125
with integrator 2 scaled by one half} 1000 1420 0 0 0.2 0.2 {}
T {0.31 pF,
opens first} 1271 1656 0 0 0.2 0.2 {}
T {Crossed into sump} 1490 1606 0 1 0.2 0.2 {}
T {Cs2 and Cd2 share their right plates and switches, and are steered into
the opposite summing node so that the integrator is non-inverting.} 1840 420 0 0 0.2 0.2 {}
T {Integrating capacitors Ci2} 1840 360 0 0 0.4 0.4 {}
T {Reset while
en is low} 2011 966 0 0 0.2 0.2 {}
T {Ci2, 4 units of 125 fF a side} 2180 820 0 0 0.2 0.2 {}
T {Reset while
en is low} 3141 1126 0 0 0.2 0.2 {}
T {Reset while
en is low} 2011 1526 0 0 0.2 0.2 {}
T {Ci2, 4 units of 125 fF a side} 2180 1380 0 0 0.2 0.2 {}
T {Reset while
en is low} 3141 1686 0 0 0.2 0.2 {}
T {DAC decode and enable inverter} 300 1900 0 0 0.4 0.4 {}
T {Low while p2d
and dec} 440 2330 0 0 0.2 0.2 {}
T {Low while p2d
and decb} 1140 2330 0 0 0.2 0.2 {}
T {High while p2d
and dec} 811 2218 0 0 0.2 0.2 {}
T {High while p2d
and decb} 1511 2218 0 0 0.2 0.2 {}
T {Minimum size} 1831 2218 0 0 0.2 0.2 {}
N 300 100 500 100 {lab=v1p}
N 300 160 500 160 {lab=#net1}
N 300 240 500 240 {lab=vcm}
N 300 300 500 300 {lab=#net1}
N 100 100 300 100 {lab=v1p}
N 220 240 300 240 {lab=vcm}
N 200 130 300 130 {lab=vss}
N 200 270 300 270 {lab=vss}
N 500 130 600 130 {lab=vdd}
N 500 270 600 270 {lab=vdd}
N 500 160 700 160 {lab=#net1}
N 700 160 700 230 {lab=#net1}
N 700 230 700 300 {lab=#net1}
N 500 300 700 300 {lab=#net1}
N 700 230 1020 230 {lab=#net1}
N 1020 140 1050 140 {lab=#net1}
N 1020 140 1020 230 {lab=#net1}
N 1020 230 1020 320 {lab=#net1}
N 1020 320 1050 320 {lab=#net1}
N 1110 140 1140 140 {lab=#net2}
N 1140 140 1140 230 {lab=#net2}
N 1140 230 1140 320 {lab=#net2}
N 1110 320 1140 320 {lab=#net2}
N 300 610 500 610 {lab=vcm}
N 300 670 500 670 {lab=#net3}
N 220 610 300 610 {lab=vcm}
N 200 640 300 640 {lab=vss}
N 500 640 600 640 {lab=vdd}
N 760 590 760 620 {lab=vdd}
N 760 570 760 590 {lab=vdd}
N 760 720 760 750 {lab=vss}
N 760 750 760 770 {lab=vss}
N 500 670 760 670 {lab=#net3}
N 760 650 760 670 {lab=#net3}
N 760 670 760 690 {lab=#net3}
N 760 670 1050 670 {lab=#net3}
N 1140 320 1140 670 {lab=#net2}
N 1110 670 1140 670 {lab=#net2}
N 1140 670 1260 670 {lab=#net2}
N 1260 670 1500 670 {lab=#net2}
N 1260 670 1260 720 {lab=#net2}
N 1260 780 1260 800 {lab=vcmi}
N 1260 750 1380 750 {lab=vss}
N 1380 700 1500 700 {lab=vss}
N 1380 700 1380 750 {lab=vss}
N 300 980 500 980 {lab=v1n}
N 300 1040 500 1040 {lab=#net4}
N 300 1120 500 1120 {lab=vcm}
N 300 1180 500 1180 {lab=#net4}
N 100 980 300 980 {lab=v1n}
N 220 1120 300 1120 {lab=vcm}
N 200 1010 300 1010 {lab=vss}
N 200 1150 300 1150 {lab=vss}
N 500 1010 600 1010 {lab=vdd}
N 500 1150 600 1150 {lab=vdd}
N 500 1040 700 1040 {lab=#net4}
N 700 1040 700 1110 {lab=#net4}
N 700 1110 700 1180 {lab=#net4}
N 500 1180 700 1180 {lab=#net4}
N 700 1110 1020 1110 {lab=#net4}
N 1020 1020 1050 1020 {lab=#net4}
N 1020 1020 1020 1110 {lab=#net4}
N 1020 1110 1020 1200 {lab=#net4}
N 1020 1200 1050 1200 {lab=#net4}
N 1110 1020 1140 1020 {lab=#net5}
N 1140 1020 1140 1110 {lab=#net5}
N 1140 1110 1140 1200 {lab=#net5}
N 1110 1200 1140 1200 {lab=#net5}
N 300 1490 500 1490 {lab=vcm}
N 300 1550 500 1550 {lab=#net6}
N 220 1490 300 1490 {lab=vcm}
N 200 1520 300 1520 {lab=vss}
N 500 1520 600 1520 {lab=vdd}
N 760 1470 760 1500 {lab=vdd}
N 760 1450 760 1470 {lab=vdd}
N 760 1600 760 1630 {lab=vss}
N 760 1630 760 1650 {lab=vss}
N 500 1550 760 1550 {lab=#net6}
N 760 1530 760 1550 {lab=#net6}
N 760 1550 760 1570 {lab=#net6}
N 760 1550 1050 1550 {lab=#net6}
N 1140 1200 1140 1550 {lab=#net5}
N 1110 1550 1140 1550 {lab=#net5}
N 1140 1550 1260 1550 {lab=#net5}
N 1260 1550 1500 1550 {lab=#net5}
N 1260 1550 1260 1600 {lab=#net5}
N 1260 1660 1260 1680 {lab=vcmi}
N 1260 1630 1380 1630 {lab=vss}
N 1380 1580 1500 1580 {lab=vss}
N 1380 1580 1380 1630 {lab=vss}
N 1500 730 1800 730 {lab=sumn}
N 1800 730 1800 1420 {lab=sumn}
N 1500 1610 1700 1610 {lab=sump}
N 1700 860 1700 1610 {lab=sump}
N 1700 860 2000 860 {lab=sump}
N 2000 860 2180 860 {lab=sump}
N 2180 860 2350 860 {lab=sump}
N 2350 860 2520 860 {lab=sump}
N 2520 860 2690 860 {lab=sump}
N 2690 860 2810 860 {lab=sump}
N 1800 1420 2000 1420 {lab=sumn}
N 2000 1420 2180 1420 {lab=sumn}
N 2180 1420 2350 1420 {lab=sumn}
N 2350 1420 2520 1420 {lab=sumn}
N 2520 1420 2690 1420 {lab=sumn}
N 2690 1420 2810 1420 {lab=sumn}
N 2000 860 2000 910 {lab=sump}
N 2000 940 2000 970 {lab=vss}
N 2000 970 2000 990 {lab=vss}
N 2180 860 2180 910 {lab=sump}
N 2180 970 2180 1020 {lab=outn}
N 2350 860 2350 910 {lab=sump}
N 2350 970 2350 1020 {lab=outn}
N 2520 860 2520 910 {lab=sump}
N 2520 970 2520 1020 {lab=outn}
N 2690 860 2690 910 {lab=sump}
N 2690 970 2690 1020 {lab=outn}
N 2180 1020 2350 1020 {lab=outn}
N 2350 1020 2520 1020 {lab=outn}
N 2520 1020 2690 1020 {lab=outn}
N 2690 1020 3110 1020 {lab=outn}
N 3110 1020 3270 1020 {lab=outn}
N 3110 1020 3110 1070 {lab=outn}
N 3110 1100 3110 1130 {lab=vss}
N 3110 1130 3110 1150 {lab=vss}
N 2000 1420 2000 1470 {lab=sumn}
N 2000 1500 2000 1530 {lab=vss}
N 2000 1530 2000 1550 {lab=vss}
N 2180 1420 2180 1470 {lab=sumn}
N 2180 1530 2180 1580 {lab=outp}
N 2350 1420 2350 1470 {lab=sumn}
N 2350 1530 2350 1580 {lab=outp}
N 2520 1420 2520 1470 {lab=sumn}
N 2520 1530 2520 1580 {lab=outp}
N 2690 1420 2690 1470 {lab=sumn}
N 2690 1530 2690 1580 {lab=outp}
N 2180 1580 2350 1580 {lab=outp}
N 2350 1580 2520 1580 {lab=outp}
N 2520 1580 2690 1580 {lab=outp}
N 2690 1580 3110 1580 {lab=outp}
N 3110 1580 3270 1580 {lab=outp}
N 3110 1580 3110 1630 {lab=outp}
N 3110 1660 3110 1690 {lab=vss}
N 3110 1690 3110 1710 {lab=vss}
N 420 2050 420 2080 {lab=vdd}
N 420 1980 420 2050 {lab=vdd}
N 620 2050 620 2080 {lab=vdd}
N 620 1980 620 2050 {lab=vdd}
N 420 2110 420 2140 {lab=highp}
N 420 2140 620 2140 {lab=highp}
N 620 2110 620 2140 {lab=highp}
N 420 2140 420 2170 {lab=highp}
N 420 2230 420 2250 {lab=#net7}
N 420 2280 420 2310 {lab=vss}
N 420 2310 420 2480 {lab=vss}
N 380 2080 380 2140 {lab=p2d}
N 380 2140 380 2200 {lab=p2d}
N 580 2080 580 2280 {lab=dec}
N 460 2280 580 2280 {lab=dec}
N 420 2200 520 2200 {lab=vss}
N 320 2140 380 2140 {lab=p2d}
N 580 2280 620 2280 {lab=dec}
N 760 2090 760 2140 {lab=highp}
N 760 2140 760 2190 {lab=highp}
N 800 2120 800 2140 {lab=lown}
N 800 2140 800 2160 {lab=lown}
N 800 2060 800 2090 {lab=vdd}
N 800 2190 800 2220 {lab=vss}
N 800 1980 800 2060 {lab=vdd}
N 800 2220 800 2480 {lab=vss}
N 620 2140 700 2140 {lab=highp}
N 700 2140 760 2140 {lab=highp}
N 700 2140 700 2180 {lab=highp}
N 800 2140 860 2140 {lab=lown}
N 1120 2050 1120 2080 {lab=vdd}
N 1120 1980 1120 2050 {lab=vdd}
N 1320 2050 1320 2080 {lab=vdd}
N 1320 1980 1320 2050 {lab=vdd}
N 1120 2110 1120 2140 {lab=highn}
N 1120 2140 1320 2140 {lab=highn}
N 1320 2110 1320 2140 {lab=highn}
N 1120 2140 1120 2170 {lab=highn}
N 1120 2230 1120 2250 {lab=#net8}
N 1120 2280 1120 2310 {lab=vss}
N 1120 2310 1120 2480 {lab=vss}
N 1080 2080 1080 2140 {lab=p2d}
N 1080 2140 1080 2200 {lab=p2d}
N 1280 2080 1280 2280 {lab=decb}
N 1160 2280 1280 2280 {lab=decb}
N 1120 2200 1220 2200 {lab=vss}
N 1020 2140 1080 2140 {lab=p2d}
N 1280 2280 1320 2280 {lab=decb}
N 1460 2090 1460 2140 {lab=highn}
N 1460 2140 1460 2190 {lab=highn}
N 1500 2120 1500 2140 {lab=lowp}
N 1500 2140 1500 2160 {lab=lowp}
N 1500 2060 1500 2090 {lab=vdd}
N 1500 2190 1500 2220 {lab=vss}
N 1500 1980 1500 2060 {lab=vdd}
N 1500 2220 1500 2480 {lab=vss}
N 1320 2140 1400 2140 {lab=highn}
N 1400 2140 1460 2140 {lab=highn}
N 1400 2140 1400 2180 {lab=highn}
N 1500 2140 1560 2140 {lab=lowp}
N 1780 2090 1780 2140 {lab=en}
N 1780 2140 1780 2190 {lab=en}
N 1820 2120 1820 2140 {lab=enb}
N 1820 2140 1820 2160 {lab=enb}
N 1820 2060 1820 2090 {lab=vdd}
N 1820 2190 1820 2220 {lab=vss}
N 1820 1980 1820 2060 {lab=vdd}
N 1820 2220 1820 2480 {lab=vss}
N 1740 2140 1780 2140 {lab=en}
N 1820 2140 1860 2140 {lab=enb}
N 200 1980 420 1980 {lab=vdd}
N 420 1980 620 1980 {lab=vdd}
N 620 1980 800 1980 {lab=vdd}
N 800 1980 1120 1980 {lab=vdd}
N 1120 1980 1320 1980 {lab=vdd}
N 1320 1980 1500 1980 {lab=vdd}
N 1500 1980 1820 1980 {lab=vdd}
N 200 2480 420 2480 {lab=vss}
N 420 2480 800 2480 {lab=vss}
N 800 2480 1120 2480 {lab=vss}
N 1120 2480 1500 2480 {lab=vss}
N 1500 2480 1820 2480 {lab=vss}
C {ipin.sym} 100 100 0 0 {name=p1 lab=v1p}
C {ipin.sym} 100 980 0 0 {name=p2 lab=v1n}
C {iopin.sym} 2810 860 0 0 {name=p3 lab=sump}
C {iopin.sym} 2810 1420 0 0 {name=p4 lab=sumn}
C {iopin.sym} 3270 1580 0 0 {name=p5 lab=outp}
C {iopin.sym} 3270 1020 0 0 {name=p6 lab=outn}
C {ipin.sym} 100 2020 0 0 {name=p7 lab=vcm}
C {ipin.sym} 100 2050 0 0 {name=p8 lab=vcmi}
C {ipin.sym} 100 2080 0 0 {name=p9 lab=dec}
C {ipin.sym} 100 2110 0 0 {name=p10 lab=decb}
C {ipin.sym} 100 2140 0 0 {name=p11 lab=p1}
C {ipin.sym} 100 2170 0 0 {name=p12 lab=p1b}
C {ipin.sym} 100 2200 0 0 {name=p13 lab=p1d}
C {ipin.sym} 100 2230 0 0 {name=p14 lab=p1db}
C {ipin.sym} 100 2260 0 0 {name=p15 lab=p2}
C {ipin.sym} 100 2290 0 0 {name=p16 lab=p2b}
C {ipin.sym} 100 2320 0 0 {name=p17 lab=p2d}
C {ipin.sym} 100 2350 0 0 {name=p18 lab=p2db}
C {ipin.sym} 100 2380 0 0 {name=p19 lab=en}
C {iopin.sym} 200 1980 0 1 {name=p20 lab=vdd}
C {iopin.sym} 200 2480 0 1 {name=p21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 940 0 0 {name=cip1 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2350 940 0 0 {name=cip2 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 940 0 0 {name=cip3 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2690 940 0 0 {name=cip4 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 1500 0 0 {name=cin1 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2350 1500 0 0 {name=cin2 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1500 0 0 {name=cin3 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2690 1500 0 0 {name=cin4 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 140 1 0 {name=csp1 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 320 1 0 {name=csp2 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1020 1 0 {name=csn1 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1200 1 0 {name=csn2 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 670 1 0 {name=cdp model=cap_mim_m3_1 W=5.43 L=5.43 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1550 1 0 {name=cdn model=cap_mim_m3_1 W=5.43 L=5.43 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 750 0 0 {name=mcp W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1630 0 0 {name=mcn W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 700 0 1 {name=mtp W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1580 0 1 {name=mtn W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 130 0 1 {name=tspn W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 130 2 1 {name=tspp W=14 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1010 0 1 {name=tsnn W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1010 2 1 {name=tsnp W=14 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 270 0 1 {name=tvpn W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 270 2 1 {name=tvpp W=14 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1150 0 1 {name=tvnn W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1150 2 1 {name=tvnp W=14 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 640 0 1 {name=tdpn W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 640 2 1 {name=tdpp W=7 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1520 0 1 {name=tdnn W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1520 2 1 {name=tdnp W=7 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 620 0 0 {name=mrefhp W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 720 0 0 {name=mreflp W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 1500 0 0 {name=mrefhn W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 1600 0 0 {name=mrefln W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=ihpna W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 2280 0 1 {name=ihpnb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 2080 0 0 {name=ihppa W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 2080 0 0 {name=ihppb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2200 0 0 {name=ihnna W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2280 0 1 {name=ihnnb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2080 0 0 {name=ihnpa W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2080 0 0 {name=ihnpb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2190 0 0 {name=ilpn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2090 0 0 {name=ilpp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 2190 0 0 {name=ilnn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 2090 0 0 {name=ilnp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2190 0 0 {name=ienn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2090 0 0 {name=ienp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 940 0 0 {name=mrsp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1500 0 0 {name=mrsn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3090 1660 0 0 {name=mrop W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3090 1100 0 0 {name=mron W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 240 0 0 {name=p22 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 340 130 0 1 {name=p23 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 460 130 0 0 {name=p24 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 340 270 0 1 {name=p25 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 460 270 0 0 {name=p26 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 200 130 0 0 {name=p27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 270 0 0 {name=p28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 130 0 1 {name=p29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 270 0 1 {name=p30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 610 0 0 {name=p31 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 340 640 0 1 {name=p32 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 460 640 0 0 {name=p33 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 200 640 0 0 {name=p34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 640 0 1 {name=p35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 570 1 0 {name=p36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 770 3 0 {name=p37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 620 0 0 {name=p38 sig_type=std_logic lab=highp}
C {lab_pin.sym} 720 720 0 0 {name=p39 sig_type=std_logic lab=lowp}
C {lab_pin.sym} 1260 800 3 0 {name=p40 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1220 750 0 0 {name=p41 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1540 700 0 1 {name=p42 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1380 750 3 0 {name=p43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1120 0 0 {name=p44 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 340 1010 0 1 {name=p45 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 460 1010 0 0 {name=p46 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 340 1150 0 1 {name=p47 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 460 1150 0 0 {name=p48 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 200 1010 0 0 {name=p49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 1150 0 0 {name=p50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1010 0 1 {name=p51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1150 0 1 {name=p52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1490 0 0 {name=p53 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 340 1520 0 1 {name=p54 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 460 1520 0 0 {name=p55 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 200 1520 0 0 {name=p56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1520 0 1 {name=p57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1450 1 0 {name=p58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1650 3 0 {name=p59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1500 0 0 {name=p60 sig_type=std_logic lab=highn}
C {lab_pin.sym} 720 1600 0 0 {name=p61 sig_type=std_logic lab=lown}
C {lab_pin.sym} 1260 1680 3 0 {name=p62 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1220 1630 0 0 {name=p63 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1540 1580 0 1 {name=p64 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1380 1630 3 0 {name=p65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 990 3 0 {name=p66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 940 0 0 {name=p67 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3110 1150 3 0 {name=p68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3070 1100 0 0 {name=p69 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2000 1550 3 0 {name=p70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 1500 0 0 {name=p71 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3110 1710 3 0 {name=p72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3070 1660 0 0 {name=p73 sig_type=std_logic lab=enb}
C {lab_pin.sym} 520 2200 0 1 {name=p74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2140 0 0 {name=p75 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 620 2280 0 1 {name=p76 sig_type=std_logic lab=dec}
C {lab_pin.sym} 700 2180 3 0 {name=p77 sig_type=std_logic lab=highp}
C {lab_pin.sym} 860 2140 0 1 {name=p78 sig_type=std_logic lab=lown}
C {lab_pin.sym} 1220 2200 0 1 {name=p79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2140 0 0 {name=p80 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 1320 2280 0 1 {name=p81 sig_type=std_logic lab=decb}
C {lab_pin.sym} 1400 2180 3 0 {name=p82 sig_type=std_logic lab=highn}
C {lab_pin.sym} 1560 2140 0 1 {name=p83 sig_type=std_logic lab=lowp}
C {lab_pin.sym} 1740 2140 0 0 {name=p84 sig_type=std_logic lab=en}
C {lab_pin.sym} 1860 2140 0 1 {name=p85 sig_type=std_logic lab=enb}
