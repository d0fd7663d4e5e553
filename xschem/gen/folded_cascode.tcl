# Folded-cascode OTA schematic
source [file join [file dirname [info script]] schematic.tcl]

# Place one CMFB switch, n and p in parallel
# Use low-threshold devices because vcm and vbn sit mid-rail, where a
# standard-threshold pair barely conducts at ss_cold and the CMFB crawls.
proc cmfb_switch {index a b clock clockb {text ""}} {
    mos nfet_01v8_lvt MSW${index}n 0.5 0.15 1 $a $clock $b vss $text
    mos pfet_01v8_lvt MSW${index}p 1 0.35 1 $a $clockb $b vdd
}

# Place the whole OTA
# Each entry of sizes is {W L nf} for a device pair, except load, which is
# {W L} of the MIM load. The notes hold the reason beside the first device of
# each pair. Any extra inout ports go between the outputs and the inputs.
proc folded_cascode {fold inouts sizes notes} {
    lassign $fold foldp foldn
    set d vdd
    set g vss

    # Declare the ports
    foreach name {inp inn} {
        pin in $name
    }
    foreach name {outp outn} {
        pin out $name
    }
    foreach name $inouts {
        pin inout $name
    }
    foreach name {vcm vbp vbpc vbnc vbn c1 c1b c2 c2b en} {
        pin in $name
    }
    pin inout vdd
    pin inout vss

    group "Enable"
    inverter MINV en enb 0.5 1 $d $g "enable inverter, minimum size"
    mos nfet_01v8 MRST 1 0.15 1 cmfb enb $g $g "holds cmfb low while en is low"

    group "Input pair and tail"
    set size [dict get $sizes tail]
    mos pfet_01v8_lvt MTAIL {*}$size tail vbp $d $d [dict get $notes tail]
    set size [dict get $sizes pair]
    mos pfet_01v8_lvt MINP {*}$size $foldp inp tail tail [dict get $notes pair]
    mos pfet_01v8_lvt MINN {*}$size $foldn inn tail tail

    group "Folding sinks"
    set size [dict get $sizes sink]
    mos nfet_01v8 MSP1 {*}$size $foldp cmfb $g $g [dict get $notes sink]
    mos nfet_01v8 MSP2 {*}$size $foldp cmfb $g $g
    mos nfet_01v8 MSN1 {*}$size $foldn cmfb $g $g
    mos nfet_01v8 MSN2 {*}$size $foldn cmfb $g $g

    group "Cascodes and top sources"
    set size [dict get $sizes ncascode]
    mos nfet_01v8 MCP {*}$size outn vbnc $foldp $g [dict get $notes ncascode]
    mos nfet_01v8 MCN {*}$size outp vbnc $foldn $g
    set size [dict get $sizes pcascode]
    mos pfet_01v8_lvt MPCP {*}$size outn vbpc topn $d [dict get $notes pcascode]
    mos pfet_01v8_lvt MPCN {*}$size outp vbpc topp $d
    set size [dict get $sizes top]
    mos pfet_01v8_lvt MTOPP {*}$size topn vbp $d $d [dict get $notes top]
    mos pfet_01v8_lvt MTOPN {*}$size topp vbp $d $d

    group "Load and CMFB capacitors"
    set size [dict get $sizes load]
    mim CLP {*}$size outp $g [dict get $notes load]
    mim CLN {*}$size outn $g
    mim CCP 6 6 outp cmfb "CMFB sense capacitor"
    mim CCN 6 6 outn cmfb
    mim CSP 5 5 sp bp "CMFB switched capacitor, 2/3 of the sense one for fast start-up"
    mim CSN 5 5 sn bn

    group "CMFB switches, precharge on c1 and share on c2"
    cmfb_switch 1 sp vcm c1 c1b "small lvt switches, injection is common mode"
    cmfb_switch 2 bp vbn c1 c1b
    cmfb_switch 3 sn vcm c1 c1b
    cmfb_switch 4 bn vbn c1 c1b
    cmfb_switch 5 sp outp c2 c2b
    cmfb_switch 6 bp cmfb c2 c2b
    cmfb_switch 7 sn outn c2 c2b
    cmfb_switch 8 bn cmfb c2 c2b
}
