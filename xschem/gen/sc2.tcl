# Second integrator capacitors and switches
source [file join [file dirname [info script]] schematic.tcl]
set d vdd
set g vss

foreach name {v1p v1n} {
    pin in $name
}
foreach name {sump sumn outp outn} {
    pin inout $name
}
foreach name {vcm vcmi dec decb p1 p1b p1d p1db p2 p2b p2d p2db en} {
    pin in $name
}
pin inout vdd
pin inout vss

# Unit capacitor of about 125 fF for Ci2, Cs2 and Cd2
set unit 7.75

group "Integrating capacitors Ci2, 4 units a side"
for {set i 1} {$i <= 4} {incr i} {
    mim cip$i $unit $unit sump outn [expr {$i == 1 ? "125 fF unit" : ""}]
}
for {set i 1} {$i <= 4} {incr i} {
    mim cin$i $unit $unit sumn outp
}

# Cs2 and Cd2 share their right plates and switches, and are steered into
# the opposite summing node so that the integrator is non-inverting.
group "Sampling capacitors Cs2, 2 units a side, and DAC capacitors Cd2"
mim csp1 $unit $unit rp lsp "Cs2"
mim csp2 $unit $unit rp lsp
mim csn1 $unit $unit rn lsn
mim csn2 $unit $unit rn lsn
mim cdp $unit $unit rp ldp "Cd2"
mim cdn $unit $unit rn ldn

group "Right plate switches"
mos nfet_01v8 mcp 3 0.15 1 rp p1 vcmi $g "0.375 pF, opens first"
mos nfet_01v8 mcn 3 0.15 1 rn p1 vcmi $g
mos nfet_01v8 mtp 3 0.15 1 rp p2 sumn $g "crossed into sumn"
mos nfet_01v8 mtn 3 0.15 1 rn p2 sump $g

group "Cs2 left plate switches"
tgate tsp v1p lsp p1d p1db 6 14 $d $g "OTA1 output swing"
tgate tsn v1n lsn p1d p1db 6 14 $d $g
tgate tvp vcm lsp p2d p2db 6 14 $d $g
tgate tvn vcm lsn p2d p2db 6 14 $d $g

group "Cd2 left plate switches and DAC decode"
tgate tdp vcm ldp p1d p1db 3 7 $d $g
tgate tdn vcm ldn p1d p1db 3 7 $d $g
mos pfet_01v8 mrefhp 4 0.15 1 ldp highp $d $d "DAC to vdd, 125 fF"
mos nfet_01v8 mreflp 1.5 0.15 1 ldp lowp $g $g
mos pfet_01v8 mrefhn 4 0.15 1 ldn highn $d $d
mos nfet_01v8 mrefln 1.5 0.15 1 ldn lown $g $g
nand2 ihp p2d dec highp 1 1 $d $g "low while p2d and dec"
nand2 ihn p2d decb highn 1 1 $d $g
inverter ilp highn lowp 0.5 1 $d $g "high while p2d and decb"
inverter iln highp lown 0.5 1 $d $g

group "Reset"
inverter ien en enb 0.5 1 $d $g
mos nfet_01v8 mrsp 1 0.15 1 sump enb $g $g "reset while en low"
mos nfet_01v8 mrsn 1 0.15 1 sumn enb $g $g
mos nfet_01v8 mrop 1 0.15 1 outp enb $g $g
mos nfet_01v8 mron 1 0.15 1 outn enb $g $g

write_schematic [lindex $argv 0]
