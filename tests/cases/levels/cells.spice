* Cell netlist with the core drawn
.SUBCKT Core a b
m1 a b b b nfet
.ends
