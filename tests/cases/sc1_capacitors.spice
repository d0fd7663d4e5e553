* sc1 capacitors for the resonator ratio tests
.subckt ota1 inp inn outp outn
Xcsp1 a b sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
.subckt sc1 vinp vinn sump sumn outp outn v2p v2n vcm vcmi dec decb
+ mode short p1 p1b p1d p1db p2 p2b p2d p2db en vdd vss
Xcip1 sump outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
Xcsp1 rsp lsp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
Xcsp2 rsp lsp sky130_fd_pr__cap_mim_m3_1
+ W=11.03 L=11.03 MF=1 m=1
Xcsn1 rsn lsn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
Xcgp rgp lgp sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.5 MF=1 m=1
Xcgn rgn lgn sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.5 MF=1 m=1
Xmcsp rsp p1 vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
.ends
