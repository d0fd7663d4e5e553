* Abetrim macro

.include spice/trimcore.spice
.include spice/integrator1.spice
.include spice/integrator2.spice
.include spice/trim_logic.spice

.subckt abetrim vinp vinn clk iref en rst_n trim_en tc1 tc2 tc3 tc4 tc5 tc6 tc7 bs
+ r1 r2 r3 r4 r5 r6 r7 done vdd dvdd vss
* Bias and the trim core come first, so that a deck holding only those two
* draws the same mismatch sample
xbias iref en vbp vbpc vbnc vbn vbn1 vbl vcm vcmi vdd vss bias

xint1 vinp vinn v1p v1n v2p v2n b1 b2 b3 b4 b5 b6 b7 s8 vcm vcmi vbp vbpc vbnc vbn1 vbl
+ bs decb mode short p1 p1b p1d p1db p2 p2b p2d p2db c1 c1b c2 c2b en vdd vss integrator1
xint2 v1p v1n v2p v2n vcm vcmi vbp vbpc vbnc vbn
+ bs decb p1 p1b p1d p1db p2 p2b p2d p2db c1 c1b c2 c2b en vdd vss integrator2
xclock clk en mode p1 p1b p1d p1db p2 p2b p2d p2db c1 c1b c2 c2b strobe dvdd vss clockgen

* OTA2 in normal mode, OTA1 in trim mode
xlatch v2p v2n v1p v1n mode strobe bs decb en vdd vss latch

xlogic clk rst_n trim_en bs tc1 tc2 tc3 tc4 tc5 tc6 tc7 b1 b2 b3 b4 b5 b6 b7 s8 mode short
+ r1 r2 r3 r4 r5 r6 r7 done dvdd vss trim_logic

* estimated wire loads of the clock and control lines
cwp1 p1 vss 20f
cwp1b p1b vss 20f
cwp1d p1d vss 20f
cwp1db p1db vss 20f
cwp2 p2 vss 20f
cwp2b p2b vss 20f
cwp2d p2d vss 20f
cwp2db p2db vss 20f
cwc1 c1 vss 15f
cwc1b c1b vss 15f
cwc2 c2 vss 15f
cwc2b c2b vss 15f
cwstrobe strobe vss 10f
cwbs bs vss 20f
cwdecb decb vss 20f
cwvcm vcm vss 30f
cwvcmi vcmi vss 30f
.ends abetrim
