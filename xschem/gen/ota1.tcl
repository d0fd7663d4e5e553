# First OTA schematic
source [file join [file dirname [info script]] folded_cascode.tcl]

# Size for a 0.5 mA tail
set sizes {
    tail {120 1 20}
    pair {64 0.35 8}
    sink {20 1 4}
    ncascode {20 0.5 4}
    pcascode {24 0.5 4}
    top {48 1 8}
    load {16 16}
}

# Give the reason beside the first device of each pair
set notes {
    tail "0.5 mA at the 4.2 uA/um of every PMOS source"
    pair "gm near 2 mS at 0.25 mA, WL above 12 um2 for 2.4 mV"
    sink "WL 40 um2 for 1.3 mV, every half on cmfb so a vbn error is not doubled"
    ncascode "0.2 mA at 10 uA/um, short for a fast folding node"
    pcascode "0.2 mA at 8 uA/um"
    top "0.2 mA, WL 48 um2 for 1.2 mV"
    load "0.5 pF load, keeps phase 1 below the folding pole"
}

# The folding nodes are the trim ports, so the ladder current is summed
# straight into them.
folded_cascode {trimp trimn} {trimp trimn} $sizes $notes

write_schematic [lindex $argv 0]
