#!/usr/bin/env tclsh
# DC transfer of transistors and model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_figures.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: plot_dc.tcl OUTPUT.png MODEL_DC_LOG"
    exit 2
}
lassign $argv output log
set inputs {minus_half -0.5 minus_quarter -0.25 zero 0 plus_quarter 0.25 plus_half 0.5}

# Read each input's two averages and plot their error against the input
if {[catch {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set rows {}
    foreach {name input} $inputs {
        set transistors [trimfig::figure $text ${name}_transistors_fs]
        set model [trimfig::figure $text ${name}_model_fs]
        lappend rows "$input [expr {100.0 * ($transistors - $input)}] [expr {100.0 * ($model - $input)}]"
    }
} message]} {
    puts stderr "plot_dc: $log: $message"
    exit 1
}
set data [file rootname $output].dat
set channel [open $data w]
puts $channel [join $rows \n]
close $channel

set script [string map [list @DATA@ $data @OUTPUT@ $output] {
set terminal pngcairo size 640,360 font ",10"
set output "@OUTPUT@"
set xlabel "DC input (FS)"
set ylabel "Bitstream average less input (% FS)"
set xrange [-0.6:0.6]
set grid
set key top left
plot "@DATA@" using 1:2 with linespoints pt 7 title "transistors", "@DATA@" using 1:3 with linespoints pt 5 title "model"
}]
if {[catch {exec gnuplot << $script} message]} {
    puts stderr "plot_dc: gnuplot failed: $message"
    exit 1
}
file delete $data
puts "plot_dc: wrote $output"
