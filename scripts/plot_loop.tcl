#!/usr/bin/env tclsh
# OTA1 loop gain, schematic and extracted core

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts curves.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: plot_loop.tcl OUTPUT.png SCHEMATIC_RUN EXTRACTED_RUN"
    exit 2
}
lassign $argv output schematic extracted

# Read each view's curve and find its crossing
set views [list schematic $schematic "extracted layout" $extracted]
set data [file rootname $output]
set marks {}
set index 0
foreach {view folder} $views {
    incr index
    set table [file join $folder loop_gain.txt]
    if {[catch {
        set rows [curves::read_table $table {frequency loop_db loop_phase}]
        lassign [curves::crossing $rows] ugf margin
    } message]} {
        puts stderr "plot_loop: $message"
        exit 1
    }
    set channel [open $data.$index.dat w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    set ugf [expr {$ugf / 1e6}]
    lappend marks $ugf $margin
    puts [format "plot_loop: %s, %d points, UGF %.1f MHz, phase margin %.1f deg" $view [llength $rows] $ugf $margin]
}
lassign $marks schematicUgf schematicMargin extractedUgf extractedMargin

# Draw magnitude above phase, with each view's UGF as a dashed line
set script [string map [list @DATA@ $data @OUTPUT@ $output \
    @UGF1@ $schematicUgf @UGF2@ $extractedUgf \
    @LABEL1@ [format "schematic: UGF %.1f MHz, PM %.1f deg" $schematicUgf $schematicMargin] \
    @LABEL2@ [format "extracted layout: UGF %.1f MHz, PM %.1f deg" $extractedUgf $extractedMargin]] {
set terminal pngcairo size 800,500 font ",10"
set output "@OUTPUT@"
set multiplot layout 2,1 title "OTA1 differential loop gain at tt, code 64, integrating phase"
set logscale x
set xrange [0.1:10000]
set grid
set lmargin 10
set rmargin 3
set style line 1 lc rgb "#1f77b4" lw 2
set style line 2 lc rgb "#d62728" lw 2 dt 2
set arrow 1 from @UGF1@, graph 0 to @UGF1@, graph 1 nohead lc rgb "#1f77b4" dt 3
set arrow 2 from @UGF2@, graph 0 to @UGF2@, graph 1 nohead lc rgb "#d62728" dt 3
set ylabel "Magnitude (dB)"
set format x ""
set key top right
set label 1 "@LABEL1@" at graph 0.02, graph 0.22 tc rgb "#1f77b4"
set label 2 "@LABEL2@" at graph 0.02, graph 0.10 tc rgb "#d62728"
plot "@DATA@.1.dat" using ($1/1e6):2 with lines ls 1 title "schematic", \
     "@DATA@.2.dat" using ($1/1e6):2 with lines ls 2 title "extracted layout", \
     0 with lines lc rgb "gray" notitle
unset label 1
unset label 2
set ylabel "Phase (deg)"
set xlabel "Frequency (MHz)"
set format x "%g"
set yrange [-270:0]
set ytics 45
plot "@DATA@.1.dat" using ($1/1e6):3 with lines ls 1 notitle, \
     "@DATA@.2.dat" using ($1/1e6):3 with lines ls 2 notitle, \
     -180 with lines lc rgb "gray" notitle
unset multiplot
}]
set status [catch {exec gnuplot << $script} message]
file delete $data.1.dat $data.2.dat
if {$status} {
    puts stderr "plot_loop: gnuplot failed: $message"
    exit 1
}
puts "plot_loop: wrote $output"
