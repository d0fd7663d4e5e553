v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim mirrors into OTA1} -460 -260 0 0 0.5 0.5 {}
T {1:1, long and wide for matching, saturates at 0.3 V} -460 130 0 0 0.2 0.2 {}
N -360 -60 -360 -30 {}
N -360 -60 -240 -60 {}
N -240 -60 -240 0 {}
N -320 0 -240 0 {}
N -240 0 -160 0 {}
N -460 -60 -360 -60 {}
N 360 -60 360 -30 {}
N 240 -60 360 -60 {}
N 240 -60 240 0 {}
N 160 0 240 0 {}
N 240 0 320 0 {}
N 360 -60 460 -60 {}
N -120 -120 -120 -30 {}
N 120 -120 120 -30 {}
N -460 100 -360 100 {}
N -360 100 -120 100 {}
N -120 100 120 100 {}
N 120 100 360 100 {}
N -360 30 -360 100 {}
N -400 0 -360 0 {}
N -120 30 -120 100 {}
N -120 0 -80 0 {}
N 120 30 120 100 {}
N 80 0 120 0 {}
N 360 30 360 100 {}
N 360 0 400 0 {}
C {ipin.sym} -460 -60 0 0 {name=p1 lab=ina}
C {ipin.sym} 460 -60 0 1 {name=p2 lab=inb}
C {iopin.sym} -120 -120 3 0 {name=p3 lab=trimp}
C {iopin.sym} 120 -120 3 0 {name=p4 lab=trimn}
C {iopin.sym} -460 100 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -340 0 0 1 {name=MDA W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -140 0 0 0 {name=MOA W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MDB W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 0 0 1 {name=MOB W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 0 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 0 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 0 0 1 {name=l4 sig_type=std_logic lab=vss}
