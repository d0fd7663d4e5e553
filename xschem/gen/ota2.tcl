# Second OTA schematic
source [file join [file dirname [info script]] folded_cascode.tcl]

# Size for a 0.3 mA tail
set sizes {
    tail {72 1 12}
    pair {36 0.35 6}
    sink {12.5 1 2}
    ncascode {10 0.5 2}
    pcascode {12 0.5 2}
    top {24 1 4}
    load {14 14}
}

# Give the reason beside the first device of each pair
set notes {
    tail "0.3 mA at the 4.2 uA/um of every PMOS source"
    pair "0.15 mA at the density of the first OTA pair"
    sink "10 uA/um as in the bias replica, every half on cmfb so a vbn error is not doubled"
    ncascode "0.1 mA at 10 uA/um"
    pcascode "0.1 mA at 8 uA/um"
    top "0.1 mA at 4.2 uA/um"
    load "0.4 pF load, holds phase margin with the light latch load"
}

folded_cascode {foldp foldn} {} $sizes $notes

write_schematic [lindex $argv 0]
