* Second integrator: OTA2 and its switched capacitors

.subckt integrator2 v1p v1n outp outn vcm vcmi vbp vbpc vbnc vbn
+ dec decb p1 p1b p1d p1db p2 p2b p2d p2db c1 c1b c2 c2b en vdd vss
xota sump sumn outp outn vcm vbp vbpc vbnc vbn c1 c1b c2 c2b en vdd vss ota2
xcaps v1p v1n sump sumn outp outn vcm vcmi dec decb p1 p1b p1d p1db p2 p2b p2d p2db en vdd vss sc2

* estimated wire loads
cwsump sump vss 3f
cwsumn sumn vss 3f
cwoutp outp vss 10f
cwoutn outn vss 10f
.ends integrator2
