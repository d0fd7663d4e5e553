# Trim ladder schematic
source [file join [file dirname [info script]] schematic.tcl]
set d vdd
set g vss
set bits {b1 b2 b3 b4 b5 b6 b7 s8}

foreach name $bits {
    pin in $name
}
pin out outa
pin out outb
pin in vbp
pin inout vdd
pin inout vss

# Unit device of the ladder
set w 5
set l 0.5

# Place one section per row
set sch(columns) 7

group "Source"
mos pfet_01v8_lvt MSRC 15 1 3 n1 vbp $d $d "70 uA, sets the reach near 25 mV at tt"

# Each section splits the current at node n into a shunt of three units,
# steered to outa or outb by its bit, and a series unit to the next node.
set k 0
foreach bit $bits {
    incr k
    set first [expr {$k == 1}]
    group "Section $k"
    mos pfet_01v8_lvt MF${k}a $w $l 1 f$k $g n$k $d [expr {$first ? "unit triode device; shunt is 3 units, series 1" : ""}]
    mos pfet_01v8_lvt MF${k}b $w $l 1 m$k $g f$k $d
    mos pfet_01v8_lvt MA$k $w $l 1 outa ${bit}_b m$k $d [expr {$first ? "switch pair, on device equals a unit" : ""}]
    mos pfet_01v8_lvt MB$k $w $l 1 outb $bit m$k $d
    mos pfet_01v8_lvt MS$k $w $l 1 n[expr {$k + 1}] $g n$k $d
    inverter MI$k $bit ${bit}_b 0.5 1 $d $g [expr {$first ? "bit inverter, minimum size" : ""}]
}

group "Tail after section 8"
foreach side {a b} {
    mos pfet_01v8_lvt MT${side}1 $w $l 1 t${side}1 $g n9 $d [expr {$side eq "a" ? "tail leg, 3 units to each output" : ""}]
    mos pfet_01v8_lvt MT${side}2 $w $l 1 t${side}2 $g t${side}1 $d
    mos pfet_01v8_lvt MT${side}3 $w $l 1 out$side $g t${side}2 $d
}

write_schematic [lindex $argv 0]
