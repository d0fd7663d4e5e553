# Clock generator schematic
source [file join [file dirname [info script]] schematic.tcl]
set d dvdd
set g vss

# Delay and buffer sizes
set rlength 3.5
set cwide 10
set cnarrow 6.2

proc width {value} {
    return [format %.2f [expr {max(0.42, $value)}]]
}

foreach name {clk en mode} {
    pin in $name
}
foreach name {p1 p1b p1d p1db p2 p2b p2d p2db c1 c1b c2 c2b strobe} {
    pin out $name
}
pin inout dvdd
pin inout vss

group "Clock and enable inputs"
inverter ick clk clkb 1 2 $d $g "input buffer"
inverter ickd clkb clkd 1 2 $d $g
inverter ien en enb 0.5 1 $d $g
nor2 irun enb mode run 0.5 2 $d $g "run while en high and mode low"

group "Non-overlap core, phase 1"
nor3 ia clkb b2 enb na 1 4 $d $g "three-high pmos stack"
inverter ia1 na na1 0.5 1 $d $g "drives the rc only"
poly ra1 0.35 $::rlength na1 na1r $g "non-overlap delay"
mim ca1 $::cwide $::cwide na1r $g "sets the 1 ns gap at ff_cold"
inverter ia2 na1r a1 0.5 1 $d $g
inverter ia3 a1 na2 0.5 1 $d $g
poly ra2 0.35 $::rlength na2 na2r $g "delayed-phase lag"
mim ca2 $::cnarrow $::cnarrow na2r $g "about 1 ns at tt"
inverter ia4 na2r a2 0.5 1 $d $g

group "Non-overlap core, phase 2"
nor3 ib clkd a2 enb nb 1 4 $d $g "same as phase 1"
inverter ib1 nb nb1 0.5 1 $d $g
poly rb1 0.35 $::rlength nb1 nb1r $g
mim cb1 $::cwide $::cwide nb1r $g
inverter ib2 nb1r b1 0.5 1 $d $g
inverter ib3 b1 nb2 0.5 1 $d $g
poly rb2 0.35 $::rlength nb2 nb2r $g
mim cb2 $::cnarrow $::cnarrow nb2r $g
inverter ib4 nb2r b2 0.5 1 $d $g

# Gate and buffer one phase pair. The true output takes three inverters and
# the complement two. Each output inverter drives its load at a fan-out of
# about 4 (3.8 fF of input per um of nfet width), and the first complement
# inverter is one fifth of its output stage so that the short path does not
# lead the long one.
proc phase_driver {name phase gate true complement wtrue wcomplement} {
    set d dvdd
    set g vss
    set wt2 [width [expr {$wtrue / 4.0}]]
    set wc1 [width [expr {$wcomplement / 5.0}]]
    nand2 ${name}g $phase $gate ${name}_g 1 1 $d $g "gating nand"
    inverter ${name}t1 ${name}_g ${name}_t1 0.42 0.84 $d $g
    inverter ${name}t2 ${name}_t1 ${name}_t2 $wt2 [width [expr {2 * $wt2}]] $d $g
    inverter ${name}t3 ${name}_t2 $true $wtrue [width [expr {2 * $wtrue}]] $d $g
    inverter ${name}c1 ${name}_g ${name}_c1 $wc1 [width [expr {2 * $wc1}]] $d $g "matched to the three-stage path"
    inverter ${name}c2 ${name}_c1 $complement $wcomplement [width [expr {2 * $wcomplement}]] $d $g
}

# Loads in fF, leaf gates plus wire: p1 35, p1b 20, p1d 58, p1db 104, p2 36,
# p2b 20, p2d 44, p2db 47, c1 and c2 19, c1b and c2b 21, strobe 27
group "Integrator phases, held while mode is high"
phase_driver dp1 a1 run p1 p1b 2.4 1.3
phase_driver dp1d a2 run p1d p1db 3.8 6.8
phase_driver dp2 b1 run p2 p2b 2.4 1.3
phase_driver dp2d b2 run p2d p2db 2.9 3.1

group "Common-mode feedback phases and strobe"
phase_driver dc1 a1 en c1 c1b 1.3 1.4
phase_driver dc2 b1 en c2 c2b 1.3 1.4
inverter is1 dc1_g s1 0.5 1 $d $g "strobe from the c1 gate"
inverter is2 s1 s2 1 2 $d $g
inverter is3 s2 strobe 2 4 $d $g

write_schematic [lindex $argv 0]
