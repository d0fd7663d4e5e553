#!/usr/bin/env tclsh
# Trial code of the trim search, clock by clock

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts curves.tcl]
source [file join $root scripts trim_figures.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: plot_search.tcl OUTPUT.png TRIM_RUN"
    exit 2
}
lassign $argv output folder
set period 50e-9
set bits {v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(xdut.b7)}

# Read the code on the ladder and the code that the tester read
if {[catch {
    set rows [curves::read_table [file join $folder search_code.txt] [list time v(trim_en) v(done) {*}$bits]]
    lassign [curves::search_steps $rows] start finish steps
    set channel [open [file join $folder search.log] r]
    set log [read $channel]
    close $channel
    set found [trimfig::code_value [trimfig::figure $log trim_code]]
} message]} {
    puts stderr "plot_search: $message"
    exit 1
}
set final [lindex $steps end 1]
if {$final != $found} {
    puts stderr "plot_search: the ladder ends on code $final, but the tester read $found"
    exit 1
}

# Write the steps in clocks from trim_en, and carry the last code to the end of the run
set data [file rootname $output].dat
set channel [open $data w]
foreach step $steps {
    lassign $step time code
    puts $channel "[expr {($time - $start) / $period}] $code"
}
puts $channel "[expr {([lindex $rows end 0] - $start) / $period}] $final"
close $channel
set done [expr {($finish - $start) / $period}]
puts [format "plot_search: %d code changes, done %.1f clocks after trim_en, final code %d" [llength $steps] $done $final]

# Draw the steps with the final code and trim_done marked
set script [string map [list @DATA@ $data @OUTPUT@ $output @FINAL@ $final @DONE@ $done] {
set terminal pngcairo size 800,500 font ",10"
set output "@OUTPUT@"
set title "Trim search at 27 C and 1.8 V, tt, nominal die"
set xlabel "Clocks from trim\\_en"
set ylabel "Trial code on the ladder"
set xrange [-4:116]
set yrange [0:128]
set xtics 16
set ytics 16
set mxtics 4
set grid
set key bottom right
set arrow 1 from graph 0, first @FINAL@ to graph 1, first @FINAL@ nohead lc rgb "#d62728" dt 2
set arrow 2 from @DONE@, graph 0 to @DONE@, graph 1 nohead lc rgb "#2ca02c" lw 1.5 dt 2
set label 1 "final code @FINAL@" at graph 0.02, first @FINAL@ offset 0,0.8 tc rgb "#d62728"
set label 2 "trim\\_done rises" at @DONE@, graph 0.92 right offset -0.5,0 tc rgb "#2ca02c"
plot "@DATA@" using 1:2 with steps lw 2 lc rgb "#1f77b4" title "trial code"
}]
set status [catch {exec gnuplot << $script} message]
file delete $data
if {$status} {
    puts stderr "plot_search: gnuplot failed: $message"
    exit 1
}
puts "plot_search: wrote $output"
