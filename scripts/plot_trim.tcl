#!/usr/bin/env tclsh
# Trimmed offset of every sample at every corner

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_figures.tcl]

if {[llength $argv] < 2} {
    puts stderr "usage: plot_trim.tcl OUTPUT.png SPEC_FOLDER ..."
    exit 2
}
set output [lindex $argv 0]
set folders [lrange $argv 1 end]
set corners {tt ss_cold ss_hot ff_cold}

# Collect offset_mv of each sample's run from the trim bench folders
set rows {}
foreach corner $corners {
    set found 0
    foreach folder $folders {
        foreach log [lsort -dictionary [glob -nocomplain [file join $folder trim ${corner}_sample_* command.log]]] {
            if {![regexp {_sample_(\d+)} $log -> sample]} {
                continue
            }
            set channel [open $log r]
            set text [read $channel]
            close $channel
            if {[catch {trimfig::figure $text offset_mv} offset]} {
                puts stderr "plot_trim: $log: $offset"
                exit 1
            }
            lappend rows [list [lsearch $corners $corner] $sample $offset]
            incr found
        }
    }
    if {$found == 0} {
        puts stderr "plot_trim: no trim runs at $corner in $folders"
        exit 1
    }
    puts "plot_trim: $found samples at $corner"
}

# Write the data and draw it with gnuplot
set data [file rootname $output].dat
set channel [open $data w]
foreach row $rows {
    lassign $row index sample offset
    puts $channel "[expr {$index + ($sample - 4.5) * 0.06}] $offset"
}
close $channel
set script [string map [list @DATA@ $data @OUTPUT@ $output] {
set terminal pngcairo size 640,360 font ",10"
set output "@OUTPUT@"
set ylabel "Trimmed input offset (mV)"
set yrange [0:1.3]
set xrange [-0.6:3.6]
set xtics ("tt" 0, "ss\\_cold" 1, "ss\\_hot" 2, "ff\\_cold" 3)
set grid ytics
set key top right
plot "@DATA@" using 1:2 with points pt 7 ps 0.8 title "8 mismatch samples", 1 with lines lw 2 dt 2 title "limit"
}]
if {[catch {exec gnuplot << $script} message]} {
    puts stderr "plot_trim: gnuplot failed: $message"
    exit 1
}
file delete $data
puts "plot_trim: wrote $output"
