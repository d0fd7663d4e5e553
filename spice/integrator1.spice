* First integrator: trimmed OTA1 and its switched capacitors

.subckt integrator1 vinp vinn outp outn v2p v2n b1 b2 b3 b4 b5 b6 b7 s8 vcm vcmi vbp vbpc vbnc vbn vbl
+ dec decb mode short p1 p1b p1d p1db p2 p2b p2d p2db c1 c1b c2 c2b en vdd vss
xcore sump sumn outp outn b1 b2 b3 b4 b5 b6 b7 s8 vcm vbp vbpc vbnc vbn vbl c1 c1b c2 c2b en vdd vss trimcore
xcaps vinp vinn sump sumn outp outn v2p v2n vcm vcmi dec decb mode short p1 p1b p1d p1db p2 p2b p2d p2db en vdd vss sc1

* estimated wire loads
cwsump sump vss 5f
cwsumn sumn vss 5f
cwoutp outp vss 15f
cwoutn outn vss 15f
.ends integrator1
