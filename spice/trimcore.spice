* Trim core
.subckt trimcore inp inn outp outn b1 b2 b3 b4 b5 b6 b7 s8 vcm vbp vbpc vbnc vbn vbl c1 c1b c2 c2b en vdd vss
xota inp inn outp outn trimp trimn vcm vbp vbpc vbnc vbn c1 c1b c2 c2b en vdd vss ota1
xladder b1 b2 b3 b4 b5 b6 b7 s8 outa outb vbl vdd vss trim_ladder
xmirror outa outb trimp trimn vss trim_mirror
.ends trimcore
