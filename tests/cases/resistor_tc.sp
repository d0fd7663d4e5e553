Resistor temperature coefficients of the bias core's resistor

* one unit of the bias core, W 1.41 um, L 10 um, and the same in res_xhigh_po
vhigh high 0 {vdd}
xhigh high 0 0 sky130_fd_pr__res_high_po w=1.41 l=10
vxhigh xhigh 0 {vdd}
xxhigh xhigh 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=10

.control
set num_threads=1
let ohms = vector(6)
let index = 0
foreach celsius -40 27 85
  option temp=$celsius
  op
  let ohms[index] = -v(high)/i(vhigh)
  let ohms[index + 1] = -v(xhigh)/i(vxhigh)
  let index = index + 2
end

* change from 27 C, in percent
let high_cold_pct = 100*(ohms[0]/ohms[2] - 1)
let high_hot_pct = 100*(ohms[4]/ohms[2] - 1)
let xhigh_cold_pct = 100*(ohms[1]/ohms[3] - 1)
let xhigh_hot_pct = 100*(ohms[5]/ohms[3] - 1)
print ohms
echo "high_cold_pct = $&high_cold_pct"
echo "high_hot_pct = $&high_hot_pct"
echo "xhigh_cold_pct = $&xhigh_cold_pct"
echo "xhigh_hot_pct = $&xhigh_hot_pct"
.endc
.end
