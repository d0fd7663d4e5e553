#!/usr/bin/env tclsh
# Trimmed offset of every sample at every corner

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_figures.tcl]

if {[llength $argv] < 2} {
    puts stderr "usage: plot_trim.tcl OUTPUT.png SPEC_FOLDER ... | RECORD.md"
    exit 2
}
set output [lindex $argv 0]
set folders [lrange $argv 1 end]
set corners {tt ss_cold ss_hot ff_cold}

# Read the offsets of one corner's section of the trim record
proc record_offsets {path corner} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -exact $lines "## $corner"]
    if {$start < 0} {
        return {}
    }
    set offsets {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string match "## *" $line]} {
            break
        }
        if {![regexp {^\| (\d+) \|} $line -> sample]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        set offset [lindex $cells end-1]
        if {![string is double -strict $offset]} {
            error "$path: no offset for sample $sample at $corner: [lindex $cells end]"
        }
        lappend offsets $sample $offset
    }
    return $offsets
}

# Collect offset_mv of each sample's run from the trim bench folders or the record
set rows {}
set counts {}
foreach corner $corners {
    set found 0
    foreach folder $folders {
        if {[file isfile $folder]} {
            if {[catch {record_offsets $folder $corner} offsets]} {
                puts stderr "plot_trim: $offsets"
                exit 1
            }
            foreach {sample offset} $offsets {
                lappend rows [list [lsearch $corners $corner] $sample $offset]
                incr found
            }
            continue
        }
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
    dict set counts $corner $found
    if {$found == 0} {
        puts stderr "plot_trim: no trim runs at $corner in $folders"
        exit 1
    }
    puts "plot_trim: $found samples at $corner"
}

# Write the data and draw it with gnuplot
set data [file rootname $output].dat
set samples [tcl::mathfunc::max {*}[dict values $counts]]
set title "$samples mismatch samples"
if {[llength [lsort -unique [dict values $counts]]] > 1} {
    set title "up to $title"
}
set channel [open $data w]
foreach row $rows {
    lassign $row index sample offset
    puts $channel "[expr {$index + ($sample - ($samples + 1) / 2.0) * 0.48 / $samples}] $offset"
}
close $channel
set script [string map [list @DATA@ $data @OUTPUT@ $output @TITLE@ $title] {
set terminal pngcairo size 640,360 font ",10"
set output "@OUTPUT@"
set ylabel "Trimmed input offset (mV)"
set yrange [0:1.3]
set xrange [-0.6:3.6]
set xtics ("tt" 0, "ss\\_cold" 1, "ss\\_hot" 2, "ff\\_cold" 3)
set grid ytics
set key top right
plot "@DATA@" using 1:2 with points pt 7 ps 0.8 title "@TITLE@", 1 with lines lw 2 dt 2 title "limit"
}]
if {[catch {exec gnuplot << $script} message]} {
    puts stderr "plot_trim: gnuplot failed: $message"
    exit 1
}
file delete $data
puts "plot_trim: wrote $output"
