# Trim mirror schematic
source [file join [file dirname [info script]] schematic.tcl]
set g vss

pin in ina
pin in inb
pin inout trimp
pin inout trimn
pin inout vss

group "Mirrors into the first OTA folding nodes"
mos nfet_01v8 MDA 8 1 2 ina ina $g $g "1:1, long and wide for matching, saturates at 0.3 V"
mos nfet_01v8 MOA 8 1 2 trimp ina $g $g
mos nfet_01v8 MDB 8 1 2 inb inb $g $g
mos nfet_01v8 MOB 8 1 2 trimn inb $g $g

write_schematic [lindex $argv 0]
