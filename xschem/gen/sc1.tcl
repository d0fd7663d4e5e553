# First integrator capacitors and switches
source [file join [file dirname [info script]] schematic.tcl]
set d vdd
set g vss

foreach name {vinp vinn} {
    pin in $name
}
foreach name {sump sumn outp outn} {
    pin inout $name
}
foreach name {v2p v2n vcm vcmi dec decb mode short p1 p1b p1d p1db p2 p2b p2d p2db en} {
    pin in $name
}
pin inout vdd
pin inout vss

# Unit capacitor of about 250 fF for Cs1 and Ci1
set unit 11.03

group "Integrating capacitors Ci1, 8 units a side"
for {set i 1} {$i <= 8} {incr i} {
    mim cip$i $unit $unit sump outn [expr {$i == 1 ? "250 fF unit" : ""}]
}
for {set i 1} {$i <= 8} {incr i} {
    mim cin$i $unit $unit sumn outp
}

group "Sampling capacitors Cs1, 2 units a side, and resonator Cg"
mim csp1 $unit $unit rsp lsp "input and DAC share Cs1"
mim csp2 $unit $unit rsp lsp
mim csn1 $unit $unit rsn lsn
mim csn2 $unit $unit rsn lsn
mim cgp 2.4 2.4 rgp lgp "13 fF, g times Ci1"
mim cgn 2.4 2.4 rgn lgn

# Cs1p is steered into sumn and Cs1n into sump. With Ci1p from sump to
# outn this makes the integrator non-inverting from vin to out.
group "Cs1 switches, phase 1"
tgate tsp vinp lsp p1d p1db 10 24 $d $g "input 0 to VDD, 0.5 pF"
tgate tsn vinn lsn p1d p1db 10 24 $d $g
mos nfet_01v8 mcsp 4 0.15 1 rsp p1 vcmi $g "opens first, bottom plate"
mos nfet_01v8 mcsn 4 0.15 1 rsn p1 vcmi $g

group "Cs1 switches, phase 2"
mos nfet_01v8 mtsp 4 0.15 1 rsp p2 sumn $g "crossed into sumn"
mos nfet_01v8 mtsn 4 0.15 1 rsn p2 sump $g
mos pfet_01v8 mrefhp 12 0.15 1 lsp highp $d $d "DAC to vdd, 0.5 pF"
mos nfet_01v8 mreflp 3 0.15 1 lsp lowp $g $g "DAC to vss"
mos pfet_01v8 mrefhn 12 0.15 1 lsn highn $d $d
mos nfet_01v8 mrefln 3 0.15 1 lsn lown $g $g

group "DAC decode"
nand2 ihp p2d dec highp 2 2 $d $g "low while p2d and dec"
nand2 ihn p2d decb highn 2 2 $d $g
inverter ilp highn lowp 1 2 $d $g "high while p2d and decb"
inverter iln highp lown 1 2 $d $g

group "Resonator switches"
tgate tgp v2p lgp p1d p1db 0.42 0.84 $d $g "13 fF only"
tgate tgn v2n lgn p1d p1db 0.42 0.84 $d $g
mos nfet_01v8 mcgp 0.42 0.15 1 rgp p1 vcmi $g
mos nfet_01v8 mcgn 0.42 0.15 1 rgn p1 vcmi $g
mos nfet_01v8 mtgp 0.42 0.15 1 rgp p2 sump $g "Cgp into sump, subtracts"
mos nfet_01v8 mtgn 0.42 0.15 1 rgn p2 sumn $g
tgate tcgp vcm lgp p2d p2db 0.42 0.84 $d $g
tgate tcgn vcm lgn p2d p2db 0.42 0.84 $d $g

group "Trim mode and reset"
mos nfet_01v8 mmodp 4 0.15 1 sump mode vcmi $g "summing nodes to vcmi"
mos nfet_01v8 mmodn 4 0.15 1 sumn mode vcmi $g
inverter ishort short shortb 0.5 1 $d $g
tgate tshort outp outn short shortb 6 14 $d $g "output short, symmetric injection"
inverter ien en enb 0.5 1 $d $g
mos nfet_01v8 mrsp 1 0.15 1 sump enb $g $g "reset while en low"
mos nfet_01v8 mrsn 1 0.15 1 sumn enb $g $g
mos nfet_01v8 mrop 1 0.15 1 outp enb $g $g
mos nfet_01v8 mron 1 0.15 1 outn enb $g $g

write_schematic [lindex $argv 0]
