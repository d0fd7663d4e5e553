v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First integrator switches and capacitors} 100 -260 0 0 0.6 0.6 {}
T {Sampling capacitor Cs1p} 100 30 0 0 0.4 0.4 {}
T {Input 0 to VDD,
0.5 pF} 320 245 0 0 0.2 0.2 {}
T {DAC to vdd, 0.5 pF} 771 206 0 0 0.2 0.2 {}
T {DAC to vss} 771 306 0 0 0.2 0.2 {}
T {2 units of 250 fF, shared by the input and the DAC} 1000 0 0 0 0.2 0.2 {}
T {Opens first,
bottom plate} 1271 336 0 0 0.2 0.2 {}
T {Crossed into sumn} 1490 286 0 1 0.2 0.2 {}
T {Resonator capacitor Cgp} 100 470 0 0 0.4 0.4 {}
T {26 fF only} 320 615 0 0 0.2 0.2 {}
T {26 fF only} 1271 776 0 0 0.2 0.2 {}
T {26 fF, g times Ci1} 1040 540 0 0 0.2 0.2 {}
T {Cgp into sump,
subtracts} 1490 726 0 1 0.2 0.2 {}
T {Sampling capacitor Cs1n} 100 910 0 0 0.4 0.4 {}
T {Input 0 to VDD,
0.5 pF} 320 1125 0 0 0.2 0.2 {}
T {DAC to vdd, 0.5 pF} 771 1086 0 0 0.2 0.2 {}
T {DAC to vss} 771 1186 0 0 0.2 0.2 {}
T {2 units of 250 fF, shared by the input and the DAC} 1000 880 0 0 0.2 0.2 {}
T {Opens first,
bottom plate} 1271 1216 0 0 0.2 0.2 {}
T {Crossed into sump} 1490 1166 0 1 0.2 0.2 {}
T {Resonator capacitor Cgn} 100 1350 0 0 0.4 0.4 {}
T {26 fF only} 320 1495 0 0 0.2 0.2 {}
T {26 fF only} 1271 1656 0 0 0.2 0.2 {}
T {26 fF, g times Ci1} 1040 1420 0 0 0.2 0.2 {}
T {Cgn into sumn,
subtracts} 1490 1606 0 1 0.2 0.2 {}
T {Cs1p is steered into sumn and Cs1n into sump. With Ci1p from sump to outn
this makes the integrator non-inverting from vin to out.} 1840 420 0 0 0.2 0.2 {}
T {Integrating capacitors Ci1 and output short} 1840 360 0 0 0.4 0.4 {}
T {Summing nodes to vcmi
in trim mode} 2011 966 0 0 0.2 0.2 {}
T {Reset while
en is low} 2271 966 0 0 0.2 0.2 {}
T {Ci1, 16 units of 250 fF a side, so that
OTA1 swings only +-0.3 V a side at -6 dBFS} 2440 620 0 0 0.2 0.2 {}
T {Summing nodes to vcmi
in trim mode} 2011 1526 0 0 0.2 0.2 {}
T {Reset while
en is low} 2271 1526 0 0 0.2 0.2 {}
T {Ci1, 16 units of 250 fF a side} 2440 1370 0 0 0.2 0.2 {}
T {Output short,
symmetric injection} 4080 1265 0 0 0.2 0.2 {}
T {Reset while
en is low} 4321 1126 0 0 0.2 0.2 {}
T {Reset while
en is low} 4321 1686 0 0 0.2 0.2 {}
T {DAC decode and control inverters} 300 1900 0 0 0.4 0.4 {}
T {Low while p2d
and dec} 440 2330 0 0 0.2 0.2 {}
T {Low while p2d
and decb} 1140 2330 0 0 0.2 0.2 {}
T {High while p2d
and dec} 811 2218 0 0 0.2 0.2 {}
T {High while p2d
and decb} 1511 2218 0 0 0.2 0.2 {}
T {Minimum size} 1831 2218 0 0 0.2 0.2 {}
T {Minimum size} 2111 2218 0 0 0.2 0.2 {}
N 300 170 500 170 {lab=vinp}
N 300 230 500 230 {lab=#net1}
N 100 170 300 170 {lab=vinp}
N 200 200 300 200 {lab=vss}
N 500 200 600 200 {lab=vdd}
N 760 150 760 180 {lab=vdd}
N 760 130 760 150 {lab=vdd}
N 760 280 760 310 {lab=vss}
N 760 310 760 330 {lab=vss}
N 500 230 760 230 {lab=#net1}
N 760 210 760 230 {lab=#net1}
N 760 230 760 250 {lab=#net1}
N 760 230 1020 230 {lab=#net1}
N 1020 140 1050 140 {lab=#net1}
N 1020 140 1020 230 {lab=#net1}
N 1020 230 1020 320 {lab=#net1}
N 1020 320 1050 320 {lab=#net1}
N 1110 140 1140 140 {lab=#net2}
N 1140 140 1140 230 {lab=#net2}
N 1140 230 1140 320 {lab=#net2}
N 1110 320 1140 320 {lab=#net2}
N 1140 230 1260 230 {lab=#net2}
N 1260 230 1500 230 {lab=#net2}
N 1260 230 1260 280 {lab=#net2}
N 1260 340 1260 360 {lab=vcmi}
N 1260 310 1380 310 {lab=vss}
N 1380 260 1500 260 {lab=vss}
N 1380 260 1380 310 {lab=vss}
N 300 540 500 540 {lab=v2p}
N 300 600 500 600 {lab=#net3}
N 300 680 500 680 {lab=vcm}
N 300 740 500 740 {lab=#net3}
N 100 540 300 540 {lab=v2p}
N 220 680 300 680 {lab=vcm}
N 200 570 300 570 {lab=vss}
N 200 710 300 710 {lab=vss}
N 500 570 600 570 {lab=vdd}
N 500 710 600 710 {lab=vdd}
N 500 600 700 600 {lab=#net3}
N 700 600 700 670 {lab=#net3}
N 700 670 700 740 {lab=#net3}
N 500 740 700 740 {lab=#net3}
N 700 670 1050 670 {lab=#net3}
N 1110 670 1260 670 {lab=#net4}
N 1260 670 1500 670 {lab=#net4}
N 1260 670 1260 720 {lab=#net4}
N 1260 780 1260 800 {lab=vcmi}
N 1260 750 1380 750 {lab=vss}
N 1380 700 1500 700 {lab=vss}
N 1380 700 1380 750 {lab=vss}
N 300 1050 500 1050 {lab=vinn}
N 300 1110 500 1110 {lab=#net5}
N 100 1050 300 1050 {lab=vinn}
N 200 1080 300 1080 {lab=vss}
N 500 1080 600 1080 {lab=vdd}
N 760 1030 760 1060 {lab=vdd}
N 760 1010 760 1030 {lab=vdd}
N 760 1160 760 1190 {lab=vss}
N 760 1190 760 1210 {lab=vss}
N 500 1110 760 1110 {lab=#net5}
N 760 1090 760 1110 {lab=#net5}
N 760 1110 760 1130 {lab=#net5}
N 760 1110 1020 1110 {lab=#net5}
N 1020 1020 1050 1020 {lab=#net5}
N 1020 1020 1020 1110 {lab=#net5}
N 1020 1110 1020 1200 {lab=#net5}
N 1020 1200 1050 1200 {lab=#net5}
N 1110 1020 1140 1020 {lab=#net6}
N 1140 1020 1140 1110 {lab=#net6}
N 1140 1110 1140 1200 {lab=#net6}
N 1110 1200 1140 1200 {lab=#net6}
N 1140 1110 1260 1110 {lab=#net6}
N 1260 1110 1500 1110 {lab=#net6}
N 1260 1110 1260 1160 {lab=#net6}
N 1260 1220 1260 1240 {lab=vcmi}
N 1260 1190 1380 1190 {lab=vss}
N 1380 1140 1500 1140 {lab=vss}
N 1380 1140 1380 1190 {lab=vss}
N 300 1420 500 1420 {lab=v2n}
N 300 1480 500 1480 {lab=#net7}
N 300 1560 500 1560 {lab=vcm}
N 300 1620 500 1620 {lab=#net7}
N 100 1420 300 1420 {lab=v2n}
N 220 1560 300 1560 {lab=vcm}
N 200 1450 300 1450 {lab=vss}
N 200 1590 300 1590 {lab=vss}
N 500 1450 600 1450 {lab=vdd}
N 500 1590 600 1590 {lab=vdd}
N 500 1480 700 1480 {lab=#net7}
N 700 1480 700 1550 {lab=#net7}
N 700 1550 700 1620 {lab=#net7}
N 500 1620 700 1620 {lab=#net7}
N 700 1550 1050 1550 {lab=#net7}
N 1110 1550 1260 1550 {lab=#net8}
N 1260 1550 1500 1550 {lab=#net8}
N 1260 1550 1260 1600 {lab=#net8}
N 1260 1660 1260 1680 {lab=vcmi}
N 1260 1630 1380 1630 {lab=vss}
N 1380 1580 1500 1580 {lab=vss}
N 1380 1580 1380 1630 {lab=vss}
N 1500 290 1800 290 {lab=sumn}
N 1500 1610 1800 1610 {lab=sumn}
N 1500 730 1700 730 {lab=sump}
N 1500 1170 1700 1170 {lab=sump}
N 1700 730 1700 860 {lab=sump}
N 1700 860 1700 1170 {lab=sump}
N 1800 290 1800 1420 {lab=sumn}
N 1800 1420 1800 1610 {lab=sumn}
N 1700 860 2000 860 {lab=sump}
N 2000 860 2260 860 {lab=sump}
N 2260 860 2440 860 {lab=sump}
N 2440 860 2610 860 {lab=sump}
N 2610 860 2780 860 {lab=sump}
N 2780 860 2950 860 {lab=sump}
N 2950 860 3120 860 {lab=sump}
N 3120 860 3290 860 {lab=sump}
N 3290 860 3460 860 {lab=sump}
N 3460 860 3630 860 {lab=sump}
N 3630 860 3750 860 {lab=sump}
N 1800 1420 2000 1420 {lab=sumn}
N 2000 1420 2260 1420 {lab=sumn}
N 2260 1420 2350 1420 {lab=sumn}
N 2350 1420 2440 1420 {lab=sumn}
N 2440 1420 2610 1420 {lab=sumn}
N 2610 1420 2780 1420 {lab=sumn}
N 2780 1420 2950 1420 {lab=sumn}
N 2950 1420 3120 1420 {lab=sumn}
N 3120 1420 3290 1420 {lab=sumn}
N 3290 1420 3460 1420 {lab=sumn}
N 3460 1420 3630 1420 {lab=sumn}
N 3630 1420 3750 1420 {lab=sumn}
N 2000 860 2000 910 {lab=sump}
N 2260 860 2260 910 {lab=sump}
N 2000 970 2000 990 {lab=vcmi}
N 2000 940 2100 940 {lab=vss}
N 2260 940 2260 970 {lab=vss}
N 2260 970 2260 990 {lab=vss}
N 2440 860 2440 910 {lab=sump}
N 2440 970 2440 1020 {lab=outn}
N 2610 860 2610 910 {lab=sump}
N 2610 970 2610 1020 {lab=outn}
N 2780 860 2780 910 {lab=sump}
N 2780 970 2780 1020 {lab=outn}
N 2950 860 2950 910 {lab=sump}
N 2950 970 2950 1020 {lab=outn}
N 3120 860 3120 910 {lab=sump}
N 3120 970 3120 1020 {lab=outn}
N 3290 860 3290 910 {lab=sump}
N 3290 970 3290 1020 {lab=outn}
N 3460 860 3460 910 {lab=sump}
N 3460 970 3460 1020 {lab=outn}
N 3630 860 3630 910 {lab=sump}
N 3630 970 3630 1020 {lab=outn}
N 2440 1020 2610 1020 {lab=outn}
N 2610 1020 2780 1020 {lab=outn}
N 2780 1020 2950 1020 {lab=outn}
N 2950 1020 3120 1020 {lab=outn}
N 3120 1020 3290 1020 {lab=outn}
N 3290 1020 3460 1020 {lab=outn}
N 3460 1020 3630 1020 {lab=outn}
N 3630 1020 4070 1020 {lab=outn}
N 4070 1020 4290 1020 {lab=outn}
N 4290 1020 4410 1020 {lab=outn}
N 2000 1420 2000 1470 {lab=sumn}
N 2260 1420 2260 1470 {lab=sumn}
N 2000 1530 2000 1550 {lab=vcmi}
N 2000 1500 2100 1500 {lab=vss}
N 2260 1500 2260 1530 {lab=vss}
N 2260 1530 2260 1550 {lab=vss}
N 2440 1420 2440 1470 {lab=sumn}
N 2440 1530 2440 1580 {lab=outp}
N 2610 1420 2610 1470 {lab=sumn}
N 2610 1530 2610 1580 {lab=outp}
N 2780 1420 2780 1470 {lab=sumn}
N 2780 1530 2780 1580 {lab=outp}
N 2950 1420 2950 1470 {lab=sumn}
N 2950 1530 2950 1580 {lab=outp}
N 3120 1420 3120 1470 {lab=sumn}
N 3120 1530 3120 1580 {lab=outp}
N 3290 1420 3290 1470 {lab=sumn}
N 3290 1530 3290 1580 {lab=outp}
N 3460 1420 3460 1470 {lab=sumn}
N 3460 1530 3460 1580 {lab=outp}
N 3630 1420 3630 1470 {lab=sumn}
N 3630 1530 3630 1580 {lab=outp}
N 2440 1580 2610 1580 {lab=outp}
N 2610 1580 2780 1580 {lab=outp}
N 2780 1580 2950 1580 {lab=outp}
N 2950 1580 3120 1580 {lab=outp}
N 3120 1580 3290 1580 {lab=outp}
N 3290 1580 3460 1580 {lab=outp}
N 3460 1580 3630 1580 {lab=outp}
N 3630 1580 4070 1580 {lab=outp}
N 4070 1580 4290 1580 {lab=outp}
N 4290 1580 4410 1580 {lab=outp}
N 3950 1250 4070 1250 {lab=outp}
N 4070 1250 4190 1250 {lab=outp}
N 3950 1190 4070 1190 {lab=outn}
N 4070 1190 4190 1190 {lab=outn}
N 4070 1020 4070 1190 {lab=outn}
N 4070 1250 4070 1580 {lab=outp}
N 4190 1220 4290 1220 {lab=vss}
N 3850 1220 3950 1220 {lab=vdd}
N 4290 1020 4290 1070 {lab=outn}
N 4290 1100 4290 1130 {lab=vss}
N 4290 1130 4290 1150 {lab=vss}
N 4290 1580 4290 1630 {lab=outp}
N 4290 1660 4290 1690 {lab=vss}
N 4290 1690 4290 1710 {lab=vss}
N 420 2050 420 2080 {lab=vdd}
N 420 1980 420 2050 {lab=vdd}
N 620 2050 620 2080 {lab=vdd}
N 620 1980 620 2050 {lab=vdd}
N 420 2110 420 2140 {lab=highp}
N 420 2140 620 2140 {lab=highp}
N 620 2110 620 2140 {lab=highp}
N 420 2140 420 2170 {lab=highp}
N 420 2230 420 2250 {lab=#net9}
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
N 1120 2230 1120 2250 {lab=#net10}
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
N 1780 2090 1780 2140 {lab=short}
N 1780 2140 1780 2190 {lab=short}
N 1820 2120 1820 2140 {lab=shortb}
N 1820 2140 1820 2160 {lab=shortb}
N 1820 2060 1820 2090 {lab=vdd}
N 1820 2190 1820 2220 {lab=vss}
N 1820 1980 1820 2060 {lab=vdd}
N 1820 2220 1820 2480 {lab=vss}
N 1740 2140 1780 2140 {lab=short}
N 1820 2140 1860 2140 {lab=shortb}
N 2060 2090 2060 2140 {lab=en}
N 2060 2140 2060 2190 {lab=en}
N 2100 2120 2100 2140 {lab=enb}
N 2100 2140 2100 2160 {lab=enb}
N 2100 2060 2100 2090 {lab=vdd}
N 2100 2190 2100 2220 {lab=vss}
N 2100 1980 2100 2060 {lab=vdd}
N 2100 2220 2100 2480 {lab=vss}
N 2020 2140 2060 2140 {lab=en}
N 2100 2140 2140 2140 {lab=enb}
N 200 1980 420 1980 {lab=vdd}
N 420 1980 620 1980 {lab=vdd}
N 620 1980 800 1980 {lab=vdd}
N 800 1980 1120 1980 {lab=vdd}
N 1120 1980 1320 1980 {lab=vdd}
N 1320 1980 1500 1980 {lab=vdd}
N 1500 1980 1820 1980 {lab=vdd}
N 1820 1980 2100 1980 {lab=vdd}
N 200 2480 420 2480 {lab=vss}
N 420 2480 800 2480 {lab=vss}
N 800 2480 1120 2480 {lab=vss}
N 1120 2480 1500 2480 {lab=vss}
N 1500 2480 1820 2480 {lab=vss}
N 1820 2480 2100 2480 {lab=vss}
N 2440 810 2440 860 {lab=sump}
N 2440 700 2440 750 {lab=outn}
N 2610 810 2610 860 {lab=sump}
N 2610 700 2610 750 {lab=outn}
N 2780 810 2780 860 {lab=sump}
N 2780 700 2780 750 {lab=outn}
N 2950 810 2950 860 {lab=sump}
N 2950 700 2950 750 {lab=outn}
N 3120 810 3120 860 {lab=sump}
N 3120 700 3120 750 {lab=outn}
N 3290 810 3290 860 {lab=sump}
N 3290 700 3290 750 {lab=outn}
N 3460 810 3460 860 {lab=sump}
N 3460 700 3460 750 {lab=outn}
N 3630 810 3630 860 {lab=sump}
N 3630 700 3630 750 {lab=outn}
N 2440 700 2610 700 {lab=outn}
N 2610 700 2780 700 {lab=outn}
N 2780 700 2950 700 {lab=outn}
N 2950 700 3120 700 {lab=outn}
N 3120 700 3290 700 {lab=outn}
N 3290 700 3460 700 {lab=outn}
N 3460 700 3630 700 {lab=outn}
N 3630 700 4070 700 {lab=outn}
N 4070 700 4070 1020 {lab=outn}
N 2440 1580 2440 1630 {lab=outp}
N 2440 1690 2440 1740 {lab=sumn}
N 2610 1580 2610 1630 {lab=outp}
N 2610 1690 2610 1740 {lab=sumn}
N 2780 1580 2780 1630 {lab=outp}
N 2780 1690 2780 1740 {lab=sumn}
N 2950 1580 2950 1630 {lab=outp}
N 2950 1690 2950 1740 {lab=sumn}
N 3120 1580 3120 1630 {lab=outp}
N 3120 1690 3120 1740 {lab=sumn}
N 3290 1580 3290 1630 {lab=outp}
N 3290 1690 3290 1740 {lab=sumn}
N 3460 1580 3460 1630 {lab=outp}
N 3460 1690 3460 1740 {lab=sumn}
N 3630 1580 3630 1630 {lab=outp}
N 3630 1690 3630 1740 {lab=sumn}
N 2350 1740 2440 1740 {lab=sumn}
N 2440 1740 2610 1740 {lab=sumn}
N 2610 1740 2780 1740 {lab=sumn}
N 2780 1740 2950 1740 {lab=sumn}
N 2950 1740 3120 1740 {lab=sumn}
N 3120 1740 3290 1740 {lab=sumn}
N 3290 1740 3460 1740 {lab=sumn}
N 3460 1740 3630 1740 {lab=sumn}
N 2350 1420 2350 1740 {lab=sumn}
C {ipin.sym} 100 170 0 0 {name=p1 lab=vinp}
C {ipin.sym} 100 1050 0 0 {name=p2 lab=vinn}
C {iopin.sym} 3750 860 0 0 {name=p3 lab=sump}
C {iopin.sym} 3750 1420 0 0 {name=p4 lab=sumn}
C {iopin.sym} 4410 1580 0 0 {name=p5 lab=outp}
C {iopin.sym} 4410 1020 0 0 {name=p6 lab=outn}
C {ipin.sym} 100 540 0 0 {name=p7 lab=v2p}
C {ipin.sym} 100 1420 0 0 {name=p8 lab=v2n}
C {ipin.sym} 100 2020 0 0 {name=p9 lab=vcm}
C {ipin.sym} 100 2050 0 0 {name=p10 lab=vcmi}
C {ipin.sym} 100 2080 0 0 {name=p11 lab=dec}
C {ipin.sym} 100 2110 0 0 {name=p12 lab=decb}
C {ipin.sym} 100 2140 0 0 {name=p13 lab=mode}
C {ipin.sym} 100 2170 0 0 {name=p14 lab=short}
C {ipin.sym} 100 2200 0 0 {name=p15 lab=p1}
C {ipin.sym} 100 2230 0 0 {name=p16 lab=p1b}
C {ipin.sym} 100 2260 0 0 {name=p17 lab=p1d}
C {ipin.sym} 100 2290 0 0 {name=p18 lab=p1db}
C {ipin.sym} 100 2320 0 0 {name=p19 lab=p2}
C {ipin.sym} 100 2350 0 0 {name=p20 lab=p2b}
C {ipin.sym} 100 2380 0 0 {name=p21 lab=p2d}
C {ipin.sym} 100 2410 0 0 {name=p22 lab=p2db}
C {ipin.sym} 100 2440 0 0 {name=p23 lab=en}
C {iopin.sym} 200 1980 0 1 {name=p24 lab=vdd}
C {iopin.sym} 200 2480 0 1 {name=p25 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 940 0 0 {name=cip1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2610 940 0 0 {name=cip2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2780 940 0 0 {name=cip3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2950 940 0 0 {name=cip4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 940 0 0 {name=cip5 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3290 940 0 0 {name=cip6 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3460 940 0 0 {name=cip7 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3630 940 0 0 {name=cip8 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 1500 0 0 {name=cin1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2610 1500 0 0 {name=cin2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2780 1500 0 0 {name=cin3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2950 1500 0 0 {name=cin4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 1500 0 0 {name=cin5 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3290 1500 0 0 {name=cin6 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3460 1500 0 0 {name=cin7 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3630 1500 0 0 {name=cin8 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 780 2 0 {name=cip9 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2610 780 2 0 {name=cip10 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2780 780 2 0 {name=cip11 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2950 780 2 0 {name=cip12 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 780 2 0 {name=cip13 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3290 780 2 0 {name=cip14 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3460 780 2 0 {name=cip15 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3630 780 2 0 {name=cip16 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 1660 2 0 {name=cin9 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2610 1660 2 0 {name=cin10 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2780 1660 2 0 {name=cin11 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2950 1660 2 0 {name=cin12 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 1660 2 0 {name=cin13 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3290 1660 2 0 {name=cin14 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3460 1660 2 0 {name=cin15 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3630 1660 2 0 {name=cin16 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 140 1 0 {name=csp1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 320 1 0 {name=csp2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1020 1 0 {name=csn1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1200 1 0 {name=csn2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 670 1 0 {name=cgp model=cap_mim_m3_1 W=3.47 L=3.47 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1550 1 0 {name=cgn model=cap_mim_m3_1 W=3.47 L=3.47 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 200 0 1 {name=tspn W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 200 2 1 {name=tspp W=24 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1080 0 1 {name=tsnn W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1080 2 1 {name=tsnp W=24 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 310 0 0 {name=mcsp W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1190 0 0 {name=mcsn W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 260 0 1 {name=mtsp W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1140 0 1 {name=mtsn W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 180 0 0 {name=mrefhp W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 280 0 0 {name=mreflp W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 1060 0 0 {name=mrefhn W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 1160 0 0 {name=mrefln W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=ihpna W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 2280 0 1 {name=ihpnb W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 2080 0 0 {name=ihppa W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 2080 0 0 {name=ihppb W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2200 0 0 {name=ihnna W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2280 0 1 {name=ihnnb W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2080 0 0 {name=ihnpa W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2080 0 0 {name=ihnpb W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2190 0 0 {name=ilpn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2090 0 0 {name=ilpp W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 2190 0 0 {name=ilnn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 2090 0 0 {name=ilnp W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 570 0 1 {name=tgpn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 570 2 1 {name=tgpp W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1450 0 1 {name=tgnn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1450 2 1 {name=tgnp W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 750 0 0 {name=mcgp W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1630 0 0 {name=mcgn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 700 0 1 {name=mtgp W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1580 0 1 {name=mtgn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 710 0 1 {name=tcgpn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 710 2 1 {name=tcgpp W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1590 0 1 {name=tcgnn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1590 2 1 {name=tcgnp W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 940 0 0 {name=mmodp W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1500 0 0 {name=mmodn W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2190 0 0 {name=ishortn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2090 0 0 {name=ishortp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4170 1220 2 1 {name=tshortn W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3970 1220 0 1 {name=tshortp W=14 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2190 0 0 {name=ienn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2080 2090 0 0 {name=ienp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 940 0 0 {name=mrsp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1500 0 0 {name=mrsn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4270 1660 0 0 {name=mrop W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4270 1100 0 0 {name=mron W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 200 0 1 {name=p26 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 460 200 0 0 {name=p27 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 200 200 0 0 {name=p28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 200 0 1 {name=p29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 130 1 0 {name=p30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 330 3 0 {name=p31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 180 0 0 {name=p32 sig_type=std_logic lab=highp}
C {lab_pin.sym} 720 280 0 0 {name=p33 sig_type=std_logic lab=lowp}
C {lab_pin.sym} 1260 360 3 0 {name=p34 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1220 310 0 0 {name=p35 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1540 260 0 1 {name=p36 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1380 310 3 0 {name=p37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 680 0 0 {name=p38 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 340 570 0 1 {name=p39 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 460 570 0 0 {name=p40 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 340 710 0 1 {name=p41 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 460 710 0 0 {name=p42 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 200 570 0 0 {name=p43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 710 0 0 {name=p44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 570 0 1 {name=p45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 710 0 1 {name=p46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 800 3 0 {name=p47 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1220 750 0 0 {name=p48 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1540 700 0 1 {name=p49 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1380 750 3 0 {name=p50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1080 0 1 {name=p51 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 460 1080 0 0 {name=p52 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 200 1080 0 0 {name=p53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1080 0 1 {name=p54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1010 1 0 {name=p55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1210 3 0 {name=p56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1060 0 0 {name=p57 sig_type=std_logic lab=highn}
C {lab_pin.sym} 720 1160 0 0 {name=p58 sig_type=std_logic lab=lown}
C {lab_pin.sym} 1260 1240 3 0 {name=p59 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1220 1190 0 0 {name=p60 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1540 1140 0 1 {name=p61 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1380 1190 3 0 {name=p62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1560 0 0 {name=p63 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 340 1450 0 1 {name=p64 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 460 1450 0 0 {name=p65 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 340 1590 0 1 {name=p66 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 460 1590 0 0 {name=p67 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 200 1450 0 0 {name=p68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 1590 0 0 {name=p69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1450 0 1 {name=p70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1590 0 1 {name=p71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1680 3 0 {name=p72 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1220 1630 0 0 {name=p73 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1540 1580 0 1 {name=p74 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1380 1630 3 0 {name=p75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 990 3 0 {name=p76 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1960 940 0 0 {name=p77 sig_type=std_logic lab=mode}
C {lab_pin.sym} 2100 940 0 1 {name=p78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 990 3 0 {name=p79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 940 0 0 {name=p80 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2000 1550 3 0 {name=p81 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1960 1500 0 0 {name=p82 sig_type=std_logic lab=mode}
C {lab_pin.sym} 2100 1500 0 1 {name=p83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 1550 3 0 {name=p84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 1500 0 0 {name=p85 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3990 1220 0 1 {name=p86 sig_type=std_logic lab=shortb}
C {lab_pin.sym} 4150 1220 0 0 {name=p87 sig_type=std_logic lab=short}
C {lab_pin.sym} 4290 1220 0 1 {name=p88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3850 1220 0 0 {name=p89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4290 1150 3 0 {name=p90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4250 1100 0 0 {name=p91 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4290 1710 3 0 {name=p92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4250 1660 0 0 {name=p93 sig_type=std_logic lab=enb}
C {lab_pin.sym} 520 2200 0 1 {name=p94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2140 0 0 {name=p95 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 620 2280 0 1 {name=p96 sig_type=std_logic lab=dec}
C {lab_pin.sym} 700 2180 3 0 {name=p97 sig_type=std_logic lab=highp}
C {lab_pin.sym} 860 2140 0 1 {name=p98 sig_type=std_logic lab=lown}
C {lab_pin.sym} 1220 2200 0 1 {name=p99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2140 0 0 {name=p100 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 1320 2280 0 1 {name=p101 sig_type=std_logic lab=decb}
C {lab_pin.sym} 1400 2180 3 0 {name=p102 sig_type=std_logic lab=highn}
C {lab_pin.sym} 1560 2140 0 1 {name=p103 sig_type=std_logic lab=lowp}
C {lab_pin.sym} 1740 2140 0 0 {name=p104 sig_type=std_logic lab=short}
C {lab_pin.sym} 1860 2140 0 1 {name=p105 sig_type=std_logic lab=shortb}
C {lab_pin.sym} 2020 2140 0 0 {name=p106 sig_type=std_logic lab=en}
C {lab_pin.sym} 2140 2140 0 1 {name=p107 sig_type=std_logic lab=enb}
