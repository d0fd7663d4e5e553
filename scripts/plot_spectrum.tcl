#!/usr/bin/env tclsh
# Output spectrum of the model's bitstream

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spectrum.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: plot_spectrum.tcl OUTPUT.png RECORD TITLE"
    exit 2
}
lassign $argv output record title
set clock 20e6
set osr 32

# Scale each bin to a full-scale sine, whose Hann peak bin holds (n/4)^2
if {[catch {
    set samples [spectrum::read_record $record]
    set powers [spectrum::bin_powers $samples]
} message]} {
    puts stderr "plot_spectrum: $message"
    exit 1
}
set n [llength $samples]
set full [expr {pow($n / 4.0, 2)}]
set data [file rootname $output].dat
set channel [open $data w]
for {set bin 1} {$bin < [llength $powers]} {incr bin} {
    set power [expr {max([lindex $powers $bin], 1e-30)}]
    puts $channel "[expr {$bin * $clock / $n / 1e6}] [expr {10.0 * log10($power / $full)}]"
}
close $channel
puts "plot_spectrum: $n samples from $record"

# Draw it with the signal band marked
set band [expr {$clock / (2.0 * $osr) / 1e6}]
set script [string map [list @DATA@ $data @OUTPUT@ $output @BAND@ $band @TITLE@ $title] {
set terminal pngcairo size 640,360 font ",10"
set output "@OUTPUT@"
set title "@TITLE@" noenhanced
set xlabel "Frequency (MHz)"
set ylabel "Power (dBFS, Hann window)"
set logscale x
set xrange [0.005:10]
set yrange [-160:0]
set grid
set arrow from @BAND@, graph 0 to @BAND@, graph 1 nohead dt 2
set label "band edge" at @BAND@, -10 offset 0.5,0
plot "@DATA@" using 1:2 with lines lw 1 notitle
}]
if {[catch {exec gnuplot << $script} message]} {
    puts stderr "plot_spectrum: gnuplot failed: $message"
    exit 1
}
file delete $data
puts "plot_spectrum: wrote $output"
