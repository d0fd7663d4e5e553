# Bias generator schematic
source [file join [file dirname [info script]] schematic.tcl]
set d vdd
set g vss

pin inout iref
pin in en
foreach name {vbp vbpc vbnc vbn vbn1 vbl vcm vcmi} {
    pin out $name
}
pin inout vdd
pin inout vss

group "Enable"
inverter MINV en enb 0.5 1 $d $g "enable inverter, minimum size"

# Every OTA current comes from the core, so gm of the input pairs is set by R alone
group "Constant-gm core"
mos pfet_01v8_lvt MGA 6.5 1 1 ga ga $d $d "1.5 uA per square at 10 uA, the inversion level of OTA1's pair"
mos pfet_01v8_lvt MGB 6.5 1 1 gb ga gs $d "four of MGA's size, so gm of MGA is 1/R"
mos pfet_01v8_lvt MGB2 6.5 1 1 gb ga gs $d
mos pfet_01v8_lvt MGB3 6.5 1 1 gb ga gs $d
mos pfet_01v8_lvt MGB4 6.5 1 1 gb ga gs $d
mos nfet_01v8 MGNA 2 2 1 ga gb $g $g "mirror forcing equal currents, long for matching"
mos nfet_01v8 MGNB 2 2 1 gb gb $g $g
set chain {vdd rg1 rg2 rg3 gs}
for {set k 1} {$k <= 4} {incr k} {
    poly RG$k 1.41 10 [lindex $chain [expr {$k - 1}]] [lindex $chain $k] $g [expr {$k == 1 ? "4 units of 2.6 kohm give 10 uA at tt" : ""}]
}

group "Core start-up"
mos pfet_01v8 MSU1 0.42 8 1 su $g $d $d "weak pull-up, under 1 uA"
mos nfet_01v8 MSU2 1 0.5 1 su gb $g $g "pulls su low once the core conducts"
mos nfet_01v8 MSU3 0.5 1 1 ga su $g $g "pulls MGA's gate down while su is high"

group "PMOS bias from the core"
mos nfet_01v8 MN1 2 2 1 vbp gb $g $g "copies the core current into the PMOS diode"
mos nfet_01v8 MN2 2 2 1 vbpc gb $g $g "copies the core current into the PMOS cascode stack"
mos pfet_01v8_lvt MPB 2.15 1 1 vbp vbp $d $d "4.2 uA/um, same density as every PMOS source"

group "Ladder bias from the reference"
mos nfet_01v8 MREF 2 2 1 iref iref $g $g "takes the 10 uA reference, long for matching"
mos nfet_01v8 MNL 2 2 1 vbl iref $g $g "copies 10 uA into the ladder's PMOS diode"
mos pfet_01v8_lvt MPL 2.15 1 1 vbl vbl $d $d "same density as the ladder source"

group "Replica branch, sets vbn"
mos pfet_01v8_lvt MPR 4.3 1 1 rp vbp $d $d "20 uA replica of the OTA PMOS currents"
mos pfet_01v8_lvt MPRC 2.4 0.5 1 vbn vbpc rp $d "cascoded replica, so MPR sees the Vsd of the OTA sources"
mos nfet_01v8 MNBC 2.2 0.5 1 vbn vbnc rn $g "cascoded replica, so MNB sees the folding-node voltage"
mos nfet_01v8 MNB 1.8 1 1 rn vbn $g $g "same density as the OTA sinks, so the CMFB settles at vcm"

# OTA1's folding nodes also feed the trim mirror, whose current follows the
# reference rather than the core, so a copy of it is taken off this replica.
# The branch is one of the eight sink fingers on a folding node of OTA1, fed
# with one eighth of that node's current.
group "Replica branch of OTA1, sets vbn1"
mos pfet_01v8_lvt MPT1 7.1 1 1 vbn1 vbp $d $d "tail share, uncascoded so its Vsd follows the tail's, narrowed to centre OTA1's output"
mos pfet_01v8_lvt MPR1 6 1 1 rp1 vbp $d $d "top-source share, one finger of MTOPP"
mos pfet_01v8_lvt MPRC1 6 0.5 1 vbn1 vbpc rp1 $d "one finger of the PMOS cascode"
mos nfet_01v8 MNBC1 5 0.5 1 vbn1 vbnc rn1 $g "one finger of the NMOS cascode"
mos nfet_01v8 MNB1 5 1 1 rn1 vbn1 $g $g "one sink finger, so OTA1's sinks match it at every corner"
mos nfet_01v8 MNM1 2 5.2 1 vbn1 iref $g $g "about 4 uA from the reference for the trim mirror's share, as wide as MREF"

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
mos nfet_01v8 MOFF6 1 0.15 1 gb enb $g $g "holds the core at zero current"
mos nfet_01v8 MOFF7 1 0.15 1 su enb $g $g "keeps the start-up quiet"
mos pfet_01v8 MOFF8 1 0.15 1 ga en $d $d
mos pfet_01v8 MOFF9 1 0.15 1 vbl en $d $d
mos nfet_01v8 MOFF10 1 0.15 1 vbn1 enb $g $g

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
