# Bias generator schematic
source [file join [file dirname [info script]] schematic.tcl]
set d vdd
set g vss

pin inout iref
pin in en
foreach name {vbp vbpc vbnc vbn vcm vcmi} {
    pin out $name
}
pin inout vdd
pin inout vss

group "Enable"
inverter MINV en enb 0.5 1 $d $g "enable inverter, minimum size"

group "Reference mirror and PMOS bias"
mos nfet_01v8 MREF 2 2 1 iref iref $g $g "takes the 10 uA reference, long for matching"
mos nfet_01v8 MN1 2 2 1 vbp iref $g $g "copies 10 uA into the PMOS diode"
mos nfet_01v8 MN2 2 2 1 vbpc iref $g $g "copies 10 uA into the PMOS cascode stack"
mos pfet_01v8_lvt MPB 2.15 1 1 vbp vbp $d $d "4.2 uA/um, same density as every PMOS source"

group "Replica branch, sets vbn"
mos pfet_01v8_lvt MPR 4.3 1 1 rp vbp $d $d "20 uA replica of the OTA PMOS currents"
mos pfet_01v8_lvt MPRC 2.4 0.5 1 vbn vbpc rp $d "cascoded replica, so MPR sees the Vsd of the OTA sources"
mos nfet_01v8 MNBC 2.2 0.5 1 vbn vbnc rn $g "cascoded replica, so MNB sees the folding-node voltage"
mos nfet_01v8 MNB 1.8 1 1 rn vbn $g $g "same density as the OTA sinks, so the CMFB settles at vcm"

group "Cascode bias"
mos pfet_01v8_lvt MPR2 2.15 1 1 vbnc vbp $d $d "10 uA for the NMOS cascode bias"
mos nfet_01v8 MNC 1 0.5 1 vbnc vbnc xn $g "same density as the NMOS cascodes"
mos nfet_01v8 MNCL 1 6 1 xn vbnc $g $g "triode, sets the folding nodes near 0.45 V"
mos pfet_01v8_lvt MPC 1.2 0.5 1 vbpc vbpc xp $d "same density as the PMOS cascodes"
mos pfet_01v8_lvt MPCL 1 1 1 xp vbpc $d $d "triode, leaves about 0.3 V on the PMOS sources"

group "Reset while en is low"
mos nfet_01v8 MOFF1 1 0.15 1 iref enb $g $g "reset switches, off while en is high"
mos nfet_01v8 MOFF2 1 0.15 1 vbn enb $g $g
mos nfet_01v8 MOFF3 1 0.15 1 vbnc enb $g $g
mos pfet_01v8 MOFF4 1 0.15 1 vbp en $d $d
mos pfet_01v8 MOFF5 1 0.15 1 vbpc en $d $d

# Tap vcm after 9 units and vcmi after 14 of the 18
group "Common-mode divider"
mos pfet_01v8 MDIV 40 0.15 4 dtop enb $d $d "divider switch, about 80 ohm against 22.5 kohm"
set chain {dtop r1 r2 r3 r4 r5 r6 r7 r8 vcm r10 r11 r12 r13 vcmi r15 r16 r17 vss}
for {set k 1} {$k <= 18} {incr k} {
    set text [expr {$k == 1 ? "1.25 kohm unit; 9, 5 and 4 units give VDD/2 and 2VDD/9" : ""}]
    poly RDIV$k 1.41 4.4 [lindex $chain [expr {$k - 1}]] [lindex $chain $k] $g $text
}

group "Decoupling"
mim CCM1 30 30 vcm $g "vcm decoupling"
mim CCM2 30 30 vcm $g
for {set k 1} {$k <= 4} {incr k} {
    mim CCMI$k 30 30 vcmi $g [expr {$k == 1 ? "vcmi decoupling, takes the sampling charge" : ""}]
}

write_schematic [lindex $argv 0]
