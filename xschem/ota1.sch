v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First OTA, folded cascode} -760 -860 0 0 0.6 0.6 {}
T {CMFB, precharge on c1, share on c2} -1000 -70 0 0 0.4 0.4 {}
T {0.5 mA at the 4.2 uA/um
of every PMOS source} 10 -594 0 0 0.2 0.2 {}
T {0.2 mA, WL 48 um2 for 1.2 mV} -370 -594 0 0 0.2 0.2 {}
T {0.2 mA at 8 uA/um} -370 -454 0 0 0.2 0.2 {}
T {0.2 mA at 10 uA/um,
short for a fast
folding node} -370 -314 0 0 0.2 0.2 {}
T {gm near 2 mS at 0.25 mA,
WL above 12 um2 for 2.4 mV} -100 -374 0 0 0.2 0.2 {}
T {WL 40 um2 for 1.3 mV, both halves on
cmfb so a vbn error is not doubled} -370 -174 0 0 0.2 0.2 {}
T {The trim ladder current is summed
straight into the folding nodes} -110 -240 0 0 0.2 0.2 {}
T {0.5 pF load, keeps phase 1
below the folding pole} -800 -300 0 0 0.2 0.2 {}
T {CMFB sense capacitor} -845 345 0 0 0.2 0.2 {}
T {2/3 of the sense capacitor
for a fast start-up} -300 275 0 0 0.2 0.2 {}
T {The switches are lvt because vcm and vbn sit mid-rail, where standard devices barely conduct at ss_cold.
They are small, so their charge injection is common mode.} -1000 -20 0 0 0.2 0.2 {}
T {enable inverter, minimum size} -290 668 0 0 0.2 0.2 {}
T {holds cmfb low
while en is low} 100 650 0 0 0.2 0.2 {}
N -760 -700 -380 -700 {}
N -380 -700 0 -700 {}
N 0 -700 380 -700 {}
N -760 -120 -540 -120 {}
N -540 -120 -380 -120 {}
N -380 -120 380 -120 {}
N 380 -120 540 -120 {}
N -380 -700 -380 -650 {}
N 380 -700 380 -650 {}
N 0 -700 0 -650 {}
N -380 -170 -380 -120 {}
N -540 -170 -540 -120 {}
N 380 -170 380 -120 {}
N 540 -170 540 -120 {}
N -380 -590 -380 -550 {}
N -380 -550 -380 -510 {}
N 380 -590 380 -550 {}
N 380 -550 380 -510 {}
N -380 -450 -380 -410 {}
N -380 -410 -380 -370 {}
N 380 -450 380 -410 {}
N 380 -410 380 -370 {}
N -380 -310 -380 -270 {}
N -380 -270 -380 -230 {}
N 380 -310 380 -270 {}
N 380 -270 380 -230 {}
N -540 -270 -540 -230 {}
N -540 -270 -380 -270 {}
N -380 -270 -200 -270 {}
N -200 -270 -120 -270 {}
N -120 -390 -120 -270 {}
N 540 -270 540 -230 {}
N 380 -270 540 -270 {}
N 120 -270 200 -270 {}
N 200 -270 380 -270 {}
N 120 -390 120 -270 {}
N -200 -300 -200 -270 {}
N 200 -300 200 -270 {}
N 0 -590 0 -480 {}
N -120 -480 -100 -480 {}
N -100 -480 -60 -480 {}
N -60 -480 0 -480 {}
N 0 -480 100 -480 {}
N 100 -480 120 -480 {}
N -120 -480 -120 -450 {}
N 120 -480 120 -450 {}
N -120 -420 -100 -420 {}
N -100 -480 -100 -420 {}
N 100 -420 120 -420 {}
N 100 -480 100 -420 {}
N -220 -420 -160 -420 {}
N 160 -420 220 -420 {}
N -600 -620 -460 -620 {}
N -460 -620 -420 -620 {}
N -460 -670 -460 -620 {}
N -460 -670 -80 -670 {}
N -80 -670 -80 -620 {}
N -80 -620 -40 -620 {}
N -600 -480 -420 -480 {}
N -600 -340 -420 -340 {}
N 420 -620 440 -620 {}
N 420 -480 440 -480 {}
N 420 -340 440 -340 {}
N -500 -200 -460 -200 {}
N -460 -200 -420 -200 {}
N -460 -200 -460 -160 {}
N 420 -200 460 -200 {}
N 460 -200 500 -200 {}
N 460 -200 460 -160 {}
N -380 -620 -340 -620 {}
N 340 -620 380 -620 {}
N 0 -620 40 -620 {}
N -380 -480 -340 -480 {}
N 340 -480 380 -480 {}
N -380 -340 -340 -340 {}
N 340 -340 380 -340 {}
N -380 -200 -340 -200 {}
N -580 -200 -540 -200 {}
N 340 -200 380 -200 {}
N 540 -200 580 -200 {}
N -760 -410 -700 -410 {}
N -700 -410 -380 -410 {}
N 380 -410 700 -410 {}
N 700 -410 760 -410 {}
N -700 -350 -700 -330 {}
N 700 -350 700 -330 {}
N -690 160 -690 180 {}
N -690 180 -600 180 {}
N -600 180 -510 180 {}
N -510 160 -510 180 {}
N -690 80 -690 100 {}
N -690 80 -600 80 {}
N -600 80 -510 80 {}
N -510 80 -510 100 {}
N -730 130 -690 130 {}
N -510 130 -470 130 {}
N -310 160 -310 180 {}
N -310 180 -220 180 {}
N -220 180 -130 180 {}
N -130 160 -130 180 {}
N -310 80 -310 100 {}
N -310 80 -220 80 {}
N -220 80 -130 80 {}
N -130 80 -130 100 {}
N -350 130 -310 130 {}
N -130 130 -90 130 {}
N -690 380 -690 400 {}
N -690 380 -600 380 {}
N -600 380 -510 380 {}
N -510 380 -510 400 {}
N -690 460 -690 480 {}
N -690 480 -600 480 {}
N -600 480 -510 480 {}
N -510 460 -510 480 {}
N -730 430 -690 430 {}
N -510 430 -470 430 {}
N -310 380 -310 400 {}
N -310 380 -220 380 {}
N -220 380 -130 380 {}
N -130 380 -130 400 {}
N -310 460 -310 480 {}
N -310 480 -220 480 {}
N -220 480 -130 480 {}
N -130 460 -130 480 {}
N -350 430 -310 430 {}
N -130 430 -90 430 {}
N -600 180 -600 220 {}
N -600 220 -540 220 {}
N -540 220 -410 220 {}
N -410 220 -220 220 {}
N -220 180 -220 220 {}
N -410 220 -410 250 {}
N -600 340 -600 380 {}
N -600 340 -540 340 {}
N -540 340 -410 340 {}
N -410 340 -220 340 {}
N -220 340 -220 380 {}
N -410 310 -410 340 {}
N -860 40 -860 270 {}
N -860 40 -600 40 {}
N -600 40 -600 80 {}
N -860 330 -860 560 {}
N -600 480 -600 560 {}
N -220 40 -220 80 {}
N -220 480 -220 520 {}
N 690 160 690 180 {}
N 510 180 600 180 {}
N 600 180 690 180 {}
N 510 160 510 180 {}
N 690 80 690 100 {}
N 510 80 600 80 {}
N 600 80 690 80 {}
N 510 80 510 100 {}
N 690 130 730 130 {}
N 470 130 510 130 {}
N 310 160 310 180 {}
N 130 180 220 180 {}
N 220 180 310 180 {}
N 130 160 130 180 {}
N 310 80 310 100 {}
N 130 80 220 80 {}
N 220 80 310 80 {}
N 130 80 130 100 {}
N 310 130 350 130 {}
N 90 130 130 130 {}
N 690 380 690 400 {}
N 510 380 600 380 {}
N 600 380 690 380 {}
N 510 380 510 400 {}
N 690 460 690 480 {}
N 510 480 600 480 {}
N 600 480 690 480 {}
N 510 460 510 480 {}
N 690 430 730 430 {}
N 470 430 510 430 {}
N 310 380 310 400 {}
N 130 380 220 380 {}
N 220 380 310 380 {}
N 130 380 130 400 {}
N 310 460 310 480 {}
N 130 480 220 480 {}
N 220 480 310 480 {}
N 130 460 130 480 {}
N 310 430 350 430 {}
N 90 430 130 430 {}
N 600 180 600 220 {}
N 220 220 410 220 {}
N 410 220 540 220 {}
N 540 220 600 220 {}
N 220 180 220 220 {}
N 410 220 410 250 {}
N 600 340 600 380 {}
N 220 340 410 340 {}
N 410 340 540 340 {}
N 540 340 600 340 {}
N 220 340 220 380 {}
N 410 310 410 340 {}
N 860 40 860 270 {}
N 600 40 860 40 {}
N 600 40 600 80 {}
N 860 330 860 560 {}
N 600 480 600 560 {}
N 220 40 220 80 {}
N 220 480 220 520 {}
N -860 560 -600 560 {}
N -600 560 0 560 {}
N 0 560 600 560 {}
N 600 560 860 560 {}
N -330 40 -220 40 {}
N -220 40 220 40 {}
N -330 520 -220 520 {}
N -220 520 220 520 {}
N 0 560 0 610 {}
N 0 670 0 690 {}
N 0 640 40 640 {}
N -300 590 -300 610 {}
N -300 640 -260 640 {}
N -300 790 -300 810 {}
N -300 760 -260 760 {}
N -300 670 -300 700 {}
N -300 700 -300 730 {}
N -360 640 -340 640 {}
N -360 640 -360 700 {}
N -360 700 -360 760 {}
N -360 760 -340 760 {}
N -420 700 -360 700 {}
N -300 700 -140 700 {}
N -140 700 -100 700 {}
N -100 640 -100 700 {}
N -100 640 -40 640 {}
C {ipin.sym} -220 -420 0 0 {name=p1 lab=inp}
C {ipin.sym} 220 -420 0 1 {name=p2 lab=inn}
C {opin.sym} 760 -410 0 0 {name=p3 lab=outp}
C {opin.sym} -760 -410 0 1 {name=p4 lab=outn}
C {iopin.sym} -200 -300 3 0 {name=p5 lab=trimp}
C {iopin.sym} 200 -300 3 0 {name=p6 lab=trimn}
C {ipin.sym} -330 40 0 0 {name=p7 lab=vcm}
C {ipin.sym} -600 -620 0 0 {name=p8 lab=vbp}
C {ipin.sym} -600 -480 0 0 {name=p9 lab=vbpc}
C {ipin.sym} -600 -340 0 0 {name=p10 lab=vbnc}
C {ipin.sym} -330 520 0 0 {name=p11 lab=vbn}
C {ipin.sym} -1000 60 0 0 {name=p12 lab=c1}
C {ipin.sym} -1000 90 0 0 {name=p13 lab=c1b}
C {ipin.sym} -1000 120 0 0 {name=p14 lab=c2}
C {ipin.sym} -1000 150 0 0 {name=p15 lab=c2b}
C {ipin.sym} -420 700 0 0 {name=p16 lab=en}
C {iopin.sym} -760 -700 0 1 {name=p17 lab=vdd}
C {iopin.sym} -760 -120 0 1 {name=p18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -320 760 0 0 {name=MINVn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -320 640 0 0 {name=MINVp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 640 0 0 {name=MRST W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -620 0 0 {name=MTAIL W=120 L=1 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -140 -420 0 0 {name=MINP W=64 L=0.35 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -420 0 1 {name=MINN W=64 L=0.35 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 -200 0 0 {name=MSP1 W=20 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -520 -200 0 1 {name=MSP2 W=20 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 1 {name=MSN1 W=20 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -200 0 0 {name=MSN2 W=20 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 -340 0 0 {name=MCP W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -340 0 1 {name=MCN W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -480 0 0 {name=MPCP W=24 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -480 0 1 {name=MPCN W=24 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -620 0 0 {name=MTOPP W=48 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -620 0 1 {name=MTOPN W=48 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -380 0 0 {name=CLP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -380 0 0 {name=CLN model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 300 0 0 {name=CCP model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -860 300 0 0 {name=CCN model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 410 280 0 0 {name=CSP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -410 280 0 0 {name=CSN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 290 130 2 1 {name=MSW1n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 130 0 1 {name=MSW1p W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 290 430 0 0 {name=MSW2n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 430 2 0 {name=MSW2p W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -290 130 2 0 {name=MSW3n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -150 130 0 0 {name=MSW3p W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -290 430 0 1 {name=MSW4n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -150 430 2 1 {name=MSW4p W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 670 130 2 1 {name=MSW5n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 530 130 0 1 {name=MSW5p W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 670 430 0 0 {name=MSW6n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 530 430 2 0 {name=MSW6p W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -670 130 2 0 {name=MSW7n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -530 130 0 0 {name=MSW7p W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -670 430 0 1 {name=MSW8n W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -530 430 2 1 {name=MSW8p W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} -380 -550 0 0 {name=l1 sig_type=std_logic lab=topn}
C {lab_wire.sym} 380 -550 0 1 {name=l2 sig_type=std_logic lab=topp}
C {lab_wire.sym} -60 -480 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 -620 0 1 {name=l4 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 -480 0 1 {name=l5 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 440 -340 0 1 {name=l6 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -460 -160 0 1 {name=l7 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 460 -160 0 1 {name=l8 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} -340 -620 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -620 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -620 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 -480 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -480 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 -340 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -340 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -340 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 -200 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -200 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -200 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -700 -330 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -330 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -650 130 0 1 {name=l22 sig_type=std_logic lab=c2}
C {lab_pin.sym} -550 130 0 0 {name=l23 sig_type=std_logic lab=c2b}
C {lab_pin.sym} -730 130 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} -470 130 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -270 130 0 1 {name=l26 sig_type=std_logic lab=c1}
C {lab_pin.sym} -170 130 0 0 {name=l27 sig_type=std_logic lab=c1b}
C {lab_pin.sym} -350 130 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} -90 130 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -650 430 0 1 {name=l30 sig_type=std_logic lab=c2}
C {lab_pin.sym} -550 430 0 0 {name=l31 sig_type=std_logic lab=c2b}
C {lab_pin.sym} -730 430 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} -470 430 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -270 430 0 1 {name=l34 sig_type=std_logic lab=c1}
C {lab_pin.sym} -170 430 0 0 {name=l35 sig_type=std_logic lab=c1b}
C {lab_pin.sym} -350 430 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} -90 430 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -540 220 0 0 {name=l38 sig_type=std_logic lab=sn}
C {lab_wire.sym} -540 340 0 0 {name=l39 sig_type=std_logic lab=bn}
C {lab_pin.sym} -860 40 0 0 {name=l40 sig_type=std_logic lab=outn}
C {lab_pin.sym} 650 130 0 0 {name=l41 sig_type=std_logic lab=c2}
C {lab_pin.sym} 550 130 0 1 {name=l42 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 730 130 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 130 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 130 0 0 {name=l45 sig_type=std_logic lab=c1}
C {lab_pin.sym} 170 130 0 1 {name=l46 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 350 130 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 90 130 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 650 430 0 0 {name=l49 sig_type=std_logic lab=c2}
C {lab_pin.sym} 550 430 0 1 {name=l50 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 730 430 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 430 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 430 0 0 {name=l53 sig_type=std_logic lab=c1}
C {lab_pin.sym} 170 430 0 1 {name=l54 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 350 430 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 90 430 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 540 220 0 1 {name=l57 sig_type=std_logic lab=sp}
C {lab_wire.sym} 540 340 0 1 {name=l58 sig_type=std_logic lab=bp}
C {lab_pin.sym} 860 40 0 1 {name=l59 sig_type=std_logic lab=outp}
C {lab_pin.sym} -860 560 0 0 {name=l60 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 0 690 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 640 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 590 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -260 640 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 810 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} -260 760 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_wire.sym} -140 700 0 0 {name=l67 sig_type=std_logic lab=enb}
