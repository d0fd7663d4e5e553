* Second level
.subckt second a b
r1 a b 1k
.ends second
