# Latch comparator schematic
source [file join [file dirname [info script]] schematic.tcl]
set d vdd
set g vss

foreach name {inp2 inn2 inp1 inn1 sel strobe} {
    pin in $name
}
pin out dec
pin out decb
pin in en
pin inout vdd
pin inout vss

group "Input multiplexer"
inverter isel sel selb 0.5 1 $d $g "minimum size, sel is static"
tgate t2p inp2 mp selb sel 1 2 $d $g "OTA2 side, sel low, small as it carries no DC"
tgate t2n inn2 mn selb sel 1 2 $d $g
tgate t1p inp1 mp sel selb 1 2 $d $g "OTA1 side, trim mode"
tgate t1n inn1 mn sel selb 1 2 $d $g

# The preamplifier sets the threshold and keeps the StrongARM kickback off the multiplexer.
# Its tail is a resistor because the tail node sits at only 0.17 V at ss_cold.
group "Preamplifier"
mos nfet_01v8 mpa 24 1 4 pn mp ptail $g "24 um2, pair sigma near 1 mV"
mos nfet_01v8 mpb 24 1 4 pp mn ptail $g
poly rla 0.35 60 $d pn $g "60 kohm, gain 10.5 to 14"
poly rlb 0.35 60 $d pp $g
poly rtail 0.35 9.9 ptail tailsw $g "14 uA at ss_cold, 22 uA at tt"

group "StrongARM core"
mos nfet_01v8 mtail 6 0.15 2 tail strobe $g $g "tail switch, minimum length"
mos nfet_01v8 minp 12 0.5 4 xp pp tail $g "6 um2, its offset divided by the preamplifier gain"
mos nfet_01v8 minn 12 0.5 4 xn pn tail $g
mos nfet_01v8 mlatp 4 0.5 2 on op xp $g "2 um2, offset divided by the gain as well"
mos nfet_01v8 mlatn 4 0.5 2 op on xn $g
mos pfet_01v8 mloadp 4 0.5 2 on op $d $d "2 um2, as the latch pair"
mos pfet_01v8 mloadn 4 0.5 2 op on $d $d
mos pfet_01v8 mreson 2 0.15 1 on strobe $d $d "precharge while strobe low"
mos pfet_01v8 mresop 2 0.15 1 op strobe $d $d
mos pfet_01v8 mresxp 2 0.15 1 xp strobe $d $d
mos pfet_01v8 mresxn 2 0.15 1 xn strobe $d $d

group "Set-reset latch and output buffers"
inverter ion on onb 0.5 1 $d $g "equal loads on both core outputs"
inverter iop op opb 0.5 1 $d $g
nor2 iq opb qb q 1 2 $d $g "holds the decision through reset"
nor3 iqb onb q enb qb 1 2 $d $g "held low while en is low"
inverter idec1 q decn 1 2 $d $g
inverter idec2 decn dec 3 6 $d $g "drives about 80 fF"
inverter idecb1 qb decbn 1 2 $d $g
inverter idecb2 decbn decb 3 6 $d $g

# Switch the preamplifier tail off and hold dec high while en is low. The
# switch drops 1.5 mV of the 0.17 V tail at ss_cold, so rtail is 1 % short to
# keep the current. Both devices are placed last, so that the preamplifier and
# the core keep their mismatch draws.
group "Power-down"
mos nfet_01v8 mtailen 8 0.15 2 tailsw en $g $g "110 ohm at ss_cold, 1 % of rtail"
inverter ien en enb 0.5 1 $d $g "enb holds qb low"

write_schematic [lindex $argv 0]
