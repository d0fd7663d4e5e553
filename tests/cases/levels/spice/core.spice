* Drawn core
.subckt core a b
xleaf a b leaf
.ends core
