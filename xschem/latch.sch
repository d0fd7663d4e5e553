v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch comparator} 60 -260 0 0 0.6 0.6 {}
T {Input multiplexer} 260 -110 0 0 0.4 0.4 {}
T {Preamplifier} 920 -110 0 0 0.4 0.4 {}
T {StrongARM core} 1300 -110 0 0 0.4 0.4 {}
T {Set-reset latch and output buffers} 2440 -110 0 0 0.4 0.4 {}
T {The tail is a resistor because the tail node sits at only 0.17 V at ss_cold.
mtailen drops 1.5 mV of it at ss_cold, so rtail is 1 % short to keep the current.} 920 -60 0 0 0.2 0.2 {}
T {mtailen and ien must stay the last devices in the netlist, so that
the preamplifier and the core keep their mismatch draws.} 2440 -60 0 0 0.2 0.2 {}
T {Minimum size,
sel is static} 100 560 0 0 0.2 0.2 {}
T {t2: OTA2 side, on while sel is low, small as it carries no DC
t1: OTA1 side, on while sel is high (trim mode)} 280 830 0 0 0.2 0.2 {}
T {60 kohm, gain 10.5 to 14} 1030 340 0 0 0.2 0.2 {}
T {24 um2, pair sigma near 1 mV} 1030 425 0 0 0.2 0.2 {}
T {14 uA at ss_cold,
22 uA at tt} 1115 655 0 0 0.2 0.2 {}
T {110 ohm at ss_cold,
1 % of rtail} 1110 760 0 0 0.2 0.2 {}
T {2 um2, as
the latch pair} 1690 176 0 1 0.2 0.2 {}
T {2 um2, offset
divided by the
gain as well} 1690 330 0 1 0.2 0.2 {}
T {6 um2, offset
divided by the
preamplifier
gain} 1690 488 0 1 0.2 0.2 {}
T {Tail switch,
minimum length} 1810 595 0 0 0.2 0.2 {}
T {Precharge while
strobe is low} 1330 176 0 0 0.2 0.2 {}
T {Precharge while
strobe is low} 2270 176 0 1 0.2 0.2 {}
T {Equal loads on
both core outputs} 2530 460 0 0 0.2 0.2 {}
T {Equal loads on
both core outputs} 3030 460 0 0 0.2 0.2 {}
T {Holds the decision
through reset} 2730 670 0 0 0.2 0.2 {}
T {qb held low
while en is low} 3330 670 0 0 0.2 0.2 {}
T {A third of idecb2} 3850 660 0 0 0.2 0.2 {}
T {Drives about 80 fF} 4010 660 0 0 0.2 0.2 {}
T {A third of idec2} 4290 660 0 0 0.2 0.2 {}
T {Drives about 80 fF} 4450 660 0 0 0.2 0.2 {}
T {Minimum size,
enb holds qb low} 4730 660 0 0 0.2 0.2 {}
N 270 420 270 600 {lab=inn2}
N 330 420 330 600 {lab=#net1}
N 300 310 300 420 {lab=vdd}
N 300 600 300 710 {lab=vss}
N 410 420 410 600 {lab=inn1}
N 470 420 470 600 {lab=#net1}
N 440 310 440 420 {lab=vdd}
N 440 600 440 710 {lab=vss}
N 550 420 550 600 {lab=inp2}
N 610 420 610 600 {lab=#net2}
N 580 310 580 420 {lab=vdd}
N 580 600 580 710 {lab=vss}
N 690 420 690 600 {lab=inp1}
N 750 420 750 600 {lab=#net2}
N 720 310 720 420 {lab=vdd}
N 720 600 720 710 {lab=vss}
N 60 140 690 140 {lab=inp1}
N 690 140 690 420 {lab=inp1}
N 60 180 550 180 {lab=inp2}
N 550 180 550 420 {lab=inp2}
N 60 220 410 220 {lab=inn1}
N 410 220 410 420 {lab=inn1}
N 60 260 270 260 {lab=inn2}
N 270 260 270 420 {lab=inn2}
N 330 600 330 810 {lab=#net1}
N 470 600 470 810 {lab=#net1}
N 610 600 610 770 {lab=#net2}
N 750 600 750 770 {lab=#net2}
N 330 810 470 810 {lab=#net1}
N 610 770 750 770 {lab=#net2}
N 140 400 140 450 {lab=sel}
N 140 450 140 500 {lab=sel}
N 180 430 180 450 {lab=selb}
N 180 450 180 470 {lab=selb}
N 180 370 180 400 {lab=vdd}
N 180 500 180 530 {lab=vss}
N 180 530 180 900 {lab=vss}
N 180 350 180 370 {lab=vdd}
N 60 450 140 450 {lab=sel}
N 180 450 200 450 {lab=selb}
N 1000 0 1000 270 {lab=vdd}
N 1200 0 1200 270 {lab=vdd}
N 1000 330 1000 400 {lab=pn}
N 1000 400 1000 470 {lab=pn}
N 1200 330 1200 400 {lab=pp}
N 1200 400 1200 470 {lab=pp}
N 960 400 1000 400 {lab=pn}
N 1200 400 1240 400 {lab=pp}
N 960 300 980 300 {lab=vss}
N 1220 300 1240 300 {lab=vss}
N 1000 530 1000 560 {lab=ptail}
N 1000 560 1100 560 {lab=ptail}
N 1100 560 1200 560 {lab=ptail}
N 1200 530 1200 560 {lab=ptail}
N 1000 500 1100 500 {lab=vss}
N 1100 500 1200 500 {lab=vss}
N 1100 560 1100 590 {lab=ptail}
N 1060 620 1080 620 {lab=vss}
N 750 770 920 770 {lab=#net2}
N 920 500 920 770 {lab=#net2}
N 920 500 960 500 {lab=#net2}
N 470 810 1280 810 {lab=#net1}
N 1280 500 1280 810 {lab=#net1}
N 1240 500 1280 500 {lab=#net1}
N 1100 650 1100 670 {lab=tailsw}
N 1100 670 1100 690 {lab=tailsw}
N 1060 670 1100 670 {lab=tailsw}
N 1100 720 1100 750 {lab=vss}
N 1100 750 1100 900 {lab=vss}
N 1140 720 1160 720 {lab=en}
N 1700 110 1700 140 {lab=vdd}
N 1700 0 1700 110 {lab=vdd}
N 1900 110 1900 140 {lab=vdd}
N 1900 0 1900 110 {lab=vdd}
N 1700 170 1700 200 {lab=op}
N 1700 200 1700 270 {lab=op}
N 1900 170 1900 240 {lab=on}
N 1900 240 1900 270 {lab=on}
N 1700 330 1700 370 {lab=#net3}
N 1700 370 1700 410 {lab=#net3}
N 1900 330 1900 370 {lab=#net4}
N 1900 370 1900 410 {lab=#net4}
N 1740 140 1740 240 {lab=on}
N 1740 240 1740 300 {lab=on}
N 1860 140 1860 200 {lab=op}
N 1860 200 1860 300 {lab=op}
N 1700 200 1860 200 {lab=op}
N 1740 240 1900 240 {lab=on}
N 1600 170 1600 210 {lab=op}
N 2000 170 2000 210 {lab=on}
N 1700 470 1700 500 {lab=tail}
N 1700 500 1800 500 {lab=tail}
N 1800 500 1900 500 {lab=tail}
N 1900 470 1900 500 {lab=tail}
N 1800 500 1800 530 {lab=tail}
N 1800 560 1800 590 {lab=vss}
N 1800 590 1800 900 {lab=vss}
N 1740 560 1760 560 {lab=strobe}
N 1600 300 1700 300 {lab=vss}
N 1600 300 1600 440 {lab=vss}
N 1600 440 1600 900 {lab=vss}
N 1600 440 1700 440 {lab=vss}
N 1900 300 2000 300 {lab=vss}
N 2000 300 2000 440 {lab=vss}
N 2000 440 2000 900 {lab=vss}
N 1900 440 2000 440 {lab=vss}
N 1520 110 1520 140 {lab=vdd}
N 1520 0 1520 110 {lab=vdd}
N 1320 110 1320 140 {lab=vdd}
N 1320 0 1320 110 {lab=vdd}
N 2080 110 2080 140 {lab=vdd}
N 2080 0 2080 110 {lab=vdd}
N 2280 110 2280 140 {lab=vdd}
N 2280 0 2280 110 {lab=vdd}
N 1520 170 1600 170 {lab=op}
N 1600 170 1700 170 {lab=op}
N 2000 170 2080 170 {lab=on}
N 1900 170 2000 170 {lab=on}
N 1320 170 1320 370 {lab=#net3}
N 1320 370 1700 370 {lab=#net3}
N 2280 170 2280 370 {lab=#net4}
N 1900 370 2280 370 {lab=#net4}
N 2480 310 2480 360 {lab=op}
N 2480 360 2480 410 {lab=op}
N 2520 340 2520 360 {lab=#net5}
N 2520 360 2520 380 {lab=#net5}
N 2520 280 2520 310 {lab=vdd}
N 2520 410 2520 440 {lab=vss}
N 2520 0 2520 280 {lab=vdd}
N 2520 440 2520 900 {lab=vss}
N 2440 360 2480 360 {lab=op}
N 2720 210 2720 240 {lab=vdd}
N 2720 0 2720 210 {lab=vdd}
N 2720 270 2720 310 {lab=#net6}
N 2720 340 2820 340 {lab=vdd}
N 2820 0 2820 340 {lab=vdd}
N 2720 370 2720 560 {lab=q}
N 2720 560 2720 590 {lab=q}
N 2720 560 2880 560 {lab=q}
N 2880 560 2880 590 {lab=q}
N 2720 620 2720 650 {lab=vss}
N 2720 650 2720 900 {lab=vss}
N 2880 620 2880 650 {lab=vss}
N 2880 650 2880 900 {lab=vss}
N 2520 360 2640 360 {lab=#net5}
N 2640 240 2680 240 {lab=#net5}
N 2640 240 2640 360 {lab=#net5}
N 2640 360 2640 620 {lab=#net5}
N 2640 620 2680 620 {lab=#net5}
N 2660 340 2680 340 {lab=qb}
N 2660 340 2660 500 {lab=qb}
N 2660 500 2840 500 {lab=qb}
N 2840 500 2840 620 {lab=qb}
N 2840 460 2840 500 {lab=qb}
N 2980 310 2980 360 {lab=on}
N 2980 360 2980 410 {lab=on}
N 3020 340 3020 360 {lab=#net7}
N 3020 360 3020 380 {lab=#net7}
N 3020 280 3020 310 {lab=vdd}
N 3020 410 3020 440 {lab=vss}
N 3020 0 3020 280 {lab=vdd}
N 3020 440 3020 900 {lab=vss}
N 2940 360 2980 360 {lab=on}
N 3320 210 3320 240 {lab=vdd}
N 3320 0 3320 210 {lab=vdd}
N 3320 270 3320 310 {lab=#net8}
N 3320 370 3320 410 {lab=#net9}
N 3320 340 3420 340 {lab=vdd}
N 3320 440 3420 440 {lab=vdd}
N 3420 340 3420 440 {lab=vdd}
N 3420 0 3420 340 {lab=vdd}
N 3320 470 3320 560 {lab=qb}
N 3320 560 3320 590 {lab=qb}
N 3320 560 3480 560 {lab=qb}
N 3480 560 3480 590 {lab=qb}
N 3480 560 3640 560 {lab=qb}
N 3640 560 3640 590 {lab=qb}
N 3320 620 3320 650 {lab=vss}
N 3320 650 3320 900 {lab=vss}
N 3480 620 3480 650 {lab=vss}
N 3480 650 3480 900 {lab=vss}
N 3640 620 3640 650 {lab=vss}
N 3640 650 3640 900 {lab=vss}
N 3020 360 3200 360 {lab=#net7}
N 3200 240 3280 240 {lab=#net7}
N 3200 240 3200 360 {lab=#net7}
N 3200 360 3200 620 {lab=#net7}
N 3200 620 3280 620 {lab=#net7}
N 3220 340 3280 340 {lab=q}
N 3220 340 3220 540 {lab=q}
N 3220 540 3220 560 {lab=q}
N 3220 540 3440 540 {lab=q}
N 3440 540 3440 620 {lab=q}
N 3240 440 3280 440 {lab=enb}
N 3240 440 3240 520 {lab=enb}
N 3240 520 3600 520 {lab=enb}
N 3600 520 3600 620 {lab=enb}
N 3600 520 3660 520 {lab=enb}
N 2880 560 2940 560 {lab=q}
N 2940 560 3220 560 {lab=q}
N 2940 520 2940 560 {lab=q}
N 3800 510 3800 560 {lab=qb}
N 3800 560 3800 610 {lab=qb}
N 3840 540 3840 560 {lab=#net10}
N 3840 560 3840 580 {lab=#net10}
N 3840 480 3840 510 {lab=vdd}
N 3840 610 3840 640 {lab=vss}
N 3840 0 3840 480 {lab=vdd}
N 3840 640 3840 900 {lab=vss}
N 3640 560 3740 560 {lab=qb}
N 3740 560 3800 560 {lab=qb}
N 3740 520 3740 560 {lab=qb}
N 3960 510 3960 560 {lab=#net10}
N 3960 560 3960 610 {lab=#net10}
N 4000 540 4000 560 {lab=decb}
N 4000 560 4000 580 {lab=decb}
N 4000 480 4000 510 {lab=vdd}
N 4000 610 4000 640 {lab=vss}
N 4000 0 4000 480 {lab=vdd}
N 4000 640 4000 900 {lab=vss}
N 3840 560 3960 560 {lab=#net10}
N 4000 560 4080 560 {lab=decb}
N 4240 510 4240 560 {lab=q}
N 4240 560 4240 610 {lab=q}
N 4280 540 4280 560 {lab=#net11}
N 4280 560 4280 580 {lab=#net11}
N 4280 480 4280 510 {lab=vdd}
N 4280 610 4280 640 {lab=vss}
N 4280 0 4280 480 {lab=vdd}
N 4280 640 4280 900 {lab=vss}
N 4200 560 4240 560 {lab=q}
N 4400 510 4400 560 {lab=#net11}
N 4400 560 4400 610 {lab=#net11}
N 4440 540 4440 560 {lab=dec}
N 4440 560 4440 580 {lab=dec}
N 4440 480 4440 510 {lab=vdd}
N 4440 610 4440 640 {lab=vss}
N 4440 0 4440 480 {lab=vdd}
N 4440 640 4440 900 {lab=vss}
N 4280 560 4400 560 {lab=#net11}
N 4440 560 4520 560 {lab=dec}
N 4680 510 4680 560 {lab=en}
N 4680 560 4680 610 {lab=en}
N 4720 540 4720 560 {lab=enb}
N 4720 560 4720 580 {lab=enb}
N 4720 480 4720 510 {lab=vdd}
N 4720 610 4720 640 {lab=vss}
N 4720 0 4720 480 {lab=vdd}
N 4720 640 4720 900 {lab=vss}
N 4640 560 4680 560 {lab=en}
N 4720 560 4760 560 {lab=enb}
N 140 0 1000 0 {lab=vdd}
N 1000 0 1200 0 {lab=vdd}
N 1200 0 1320 0 {lab=vdd}
N 1320 0 1520 0 {lab=vdd}
N 1520 0 1700 0 {lab=vdd}
N 1700 0 1900 0 {lab=vdd}
N 1900 0 2080 0 {lab=vdd}
N 2080 0 2280 0 {lab=vdd}
N 2280 0 2520 0 {lab=vdd}
N 2520 0 2720 0 {lab=vdd}
N 2720 0 2820 0 {lab=vdd}
N 2820 0 3020 0 {lab=vdd}
N 3020 0 3320 0 {lab=vdd}
N 3320 0 3420 0 {lab=vdd}
N 3420 0 3840 0 {lab=vdd}
N 3840 0 4000 0 {lab=vdd}
N 4000 0 4280 0 {lab=vdd}
N 4280 0 4440 0 {lab=vdd}
N 4440 0 4720 0 {lab=vdd}
N 140 900 180 900 {lab=vss}
N 180 900 1100 900 {lab=vss}
N 1100 900 1600 900 {lab=vss}
N 1600 900 1800 900 {lab=vss}
N 1800 900 2000 900 {lab=vss}
N 2000 900 2520 900 {lab=vss}
N 2520 900 2720 900 {lab=vss}
N 2720 900 2880 900 {lab=vss}
N 2880 900 3020 900 {lab=vss}
N 3020 900 3320 900 {lab=vss}
N 3320 900 3480 900 {lab=vss}
N 3480 900 3640 900 {lab=vss}
N 3640 900 3840 900 {lab=vss}
N 3840 900 4000 900 {lab=vss}
N 4000 900 4280 900 {lab=vss}
N 4280 900 4440 900 {lab=vss}
N 4440 900 4720 900 {lab=vss}
C {ipin.sym} 60 180 0 0 {name=p1 lab=inp2}
C {ipin.sym} 60 260 0 0 {name=p2 lab=inn2}
C {ipin.sym} 60 140 0 0 {name=p3 lab=inp1}
C {ipin.sym} 60 220 0 0 {name=p4 lab=inn1}
C {ipin.sym} 60 450 0 0 {name=p5 lab=sel}
C {ipin.sym} 60 820 0 0 {name=p6 lab=strobe}
C {opin.sym} 4520 560 0 0 {name=p7 lab=dec}
C {opin.sym} 4080 560 0 0 {name=p8 lab=decb}
C {ipin.sym} 60 860 0 0 {name=p9 lab=en}
C {iopin.sym} 140 0 0 1 {name=p10 lab=vdd}
C {iopin.sym} 140 900 0 1 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 500 0 0 {name=iseln W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 400 0 0 {name=iselp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 580 3 1 {name=t2pn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 440 1 1 {name=t2pp W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 580 3 1 {name=t2nn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 440 1 1 {name=t2np W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 580 3 1 {name=t1pn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 440 1 1 {name=t1pp W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 580 3 1 {name=t1nn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 440 1 1 {name=t1np W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 500 0 0 {name=mpa W=24 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 500 0 1 {name=mpb W=24 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=rla W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 1 {name=rlb W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1100 620 0 0 {name=rtail W=0.35 L=9.9 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1780 560 0 0 {name=mtail W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 440 0 0 {name=minp W=12 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 440 0 1 {name=minn W=12 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 300 0 0 {name=mlatp W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 300 0 1 {name=mlatn W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1880 140 0 0 {name=mloadp W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1720 140 0 1 {name=mloadn W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 140 0 1 {name=mreson W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 140 0 0 {name=mresop W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 140 0 1 {name=mresxp W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 140 0 0 {name=mresxn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 410 0 0 {name=ionn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 310 0 0 {name=ionp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 410 0 0 {name=iopn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 310 0 0 {name=iopp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 620 0 0 {name=iqna W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2860 620 0 0 {name=iqnb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 240 0 0 {name=iqpa W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 340 0 0 {name=iqpb W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 620 0 0 {name=iqbna W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3460 620 0 0 {name=iqbnb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3620 620 0 0 {name=iqbnc W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3300 240 0 0 {name=iqbpa W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3300 340 0 0 {name=iqbpb W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3300 440 0 0 {name=iqbpc W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4260 610 0 0 {name=idec1n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4260 510 0 0 {name=idec1p W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4420 610 0 0 {name=idec2n W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4420 510 0 0 {name=idec2p W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3820 610 0 0 {name=idecb1n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3820 510 0 0 {name=idecb1p W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3980 610 0 0 {name=idecb2n W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3980 510 0 0 {name=idecb2p W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 720 0 1 {name=mtailen W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4700 610 0 0 {name=ienn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4700 510 0 0 {name=ienp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 310 1 0 {name=p12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 710 3 0 {name=p13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 310 1 0 {name=p14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 710 3 0 {name=p15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 310 1 0 {name=p16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 710 3 0 {name=p17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 310 1 0 {name=p18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 710 3 0 {name=p19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 560 1 0 {name=p20 sig_type=std_logic lab=selb}
C {lab_pin.sym} 300 460 3 0 {name=p21 sig_type=std_logic lab=sel}
C {lab_pin.sym} 580 560 1 0 {name=p22 sig_type=std_logic lab=selb}
C {lab_pin.sym} 580 460 3 0 {name=p23 sig_type=std_logic lab=sel}
C {lab_pin.sym} 440 560 1 0 {name=p24 sig_type=std_logic lab=sel}
C {lab_pin.sym} 440 460 3 0 {name=p25 sig_type=std_logic lab=selb}
C {lab_pin.sym} 720 560 1 0 {name=p26 sig_type=std_logic lab=sel}
C {lab_pin.sym} 720 460 3 0 {name=p27 sig_type=std_logic lab=selb}
C {lab_pin.sym} 180 350 1 0 {name=p28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 450 0 1 {name=p29 sig_type=std_logic lab=selb}
C {lab_pin.sym} 960 400 0 0 {name=p30 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1240 400 0 1 {name=p31 sig_type=std_logic lab=pp}
C {lab_pin.sym} 960 300 0 0 {name=p32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 300 0 1 {name=p33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 500 1 0 {name=p34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 560 1 0 {name=p35 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 1060 620 0 0 {name=p36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 670 0 0 {name=p37 sig_type=std_logic lab=tailsw}
C {lab_pin.sym} 1160 720 0 1 {name=p38 sig_type=std_logic lab=en}
C {lab_pin.sym} 1600 210 3 0 {name=p39 sig_type=std_logic lab=op}
C {lab_pin.sym} 2000 210 3 0 {name=p40 sig_type=std_logic lab=on}
C {lab_pin.sym} 1740 440 0 1 {name=p41 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1860 440 0 0 {name=p42 sig_type=std_logic lab=pp}
C {lab_pin.sym} 1800 500 1 0 {name=p43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1740 560 0 0 {name=p44 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1480 140 0 0 {name=p45 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1280 140 0 0 {name=p46 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 2120 140 0 1 {name=p47 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 2320 140 0 1 {name=p48 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 2440 360 0 0 {name=p49 sig_type=std_logic lab=op}
C {lab_pin.sym} 2840 460 1 0 {name=p50 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2940 360 0 0 {name=p51 sig_type=std_logic lab=on}
C {lab_pin.sym} 3660 520 0 1 {name=p52 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2940 520 1 0 {name=p53 sig_type=std_logic lab=q}
C {lab_pin.sym} 3740 520 1 0 {name=p54 sig_type=std_logic lab=qb}
C {lab_pin.sym} 4200 560 0 0 {name=p55 sig_type=std_logic lab=q}
C {lab_pin.sym} 4640 560 0 0 {name=p56 sig_type=std_logic lab=en}
C {lab_pin.sym} 4760 560 0 1 {name=p57 sig_type=std_logic lab=enb}
