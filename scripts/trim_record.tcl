#!/usr/bin/env tclsh
# Trim mismatch record

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_figures.tcl]
cd $root

set samples 30
set cores [expr {[llength $argv] > 0 ? [lindex $argv 0] : 6}]
set corners [expr {[llength $argv] > 1 ? [split [lindex $argv 1] ,] : {tt ss_cold ss_hot ff_cold}}]
set order {tt ss_cold ss_hot ff_cold}
set out build/signoff/trim-record
set record doc/trim_record.md
set figures {trim_code residual_mv ota_offset_mv drift_mv latch_threshold_mv latch_share_mv resonator_ratio strobe_delay_ns offset_mv}
set tableHead "| Sample | Code | Residual at 27 C (mV) | OTA1 offset (mV) | Drift (mV) | Latch threshold (mV) | Latch share (mV) | Cg/Cs1 | Strobe to bs (ns) | Offset (mV) | Result |\n|---|---|---|---|---|---|---|---|---|---|---|"

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Keep the sections of the corners that this run leaves alone, one section a corner
set kept {}
if {[file exists $record]} {
    set corner ""
    foreach line [split [read_text $record] \n] {
        if {[regexp {^## (\S+)$} $line -> corner]} {
            dict set kept $corner {}
            continue
        }
        if {$corner ne ""} {
            dict lappend kept $corner $line
        }
    }
    if {[dict size $kept] == 0} {
        puts stderr "trim record: $record holds no corner section; move it aside to start a new record"
        exit 1
    }
}
foreach corner $corners {
    dict unset kept $corner
}

# Run the trim bench on every sample at every corner, from logs of this run only
set commit [exec git rev-parse --short HEAD]
set dirty [expr {[exec git status --porcelain --untracked-files=no] ne ""}]
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
foreach corner $corners {
    file delete -force {*}[glob -nocomplain -directory [file join $out spec trim] ${corner}_sample_*]
}
puts "trim record: $samples samples at [join $corners {, }] on $commit"
set status [catch {exec signoff sim signoff/abetrim.toml trim --corner [join $corners ,] \
    --samples $samples -j $cores --out $out >@stdout 2>@stderr} message]
if {$status} {
    puts "signoff sim ended with an error, recording what ran: $message"
}

# Collect each run's figures; a run without them is recorded as a failure
set sections {}
foreach corner $corners {
    set rows {}
    set misses 0
    set failures 0
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set log [file join $out spec trim ${corner}_sample_$sample command.log]
        set values {}
        set note ""
        if {![file exists $log]} {
            set note "no log"
        } else {
            set text [read_text $log]
            foreach name $figures {
                if {[catch {trimfig::figure $text $name} value]} {
                    set note $value
                    break
                }
                lappend values $value
            }
        }
        if {$note ne ""} {
            incr failures
            lappend rows "| $sample | [join [lrepeat [llength $figures] {}] { | }] | run failed: $note |"
            continue
        }
        set verdict [expr {[lindex $values end] <= 1.0 ? "met" : "missed"}]
        if {$verdict eq "missed"} {
            incr misses
        }
        set cells {}
        foreach value $values {
            lappend cells [format %.4g $value]
        }
        lappend rows "| $sample | [join $cells { | }] | $verdict |"
    }
    set run "Run at commit $commit[expr {$dirty ? " with uncommitted changes" : ""}] on $date: $misses of $samples missed, $failures gave no figure."
    dict set sections $corner [list {} $run {} {*}[split $tableHead \n] {*}$rows {}]
}
set sections [dict merge $kept $sections]

# Summarise each section from its own rows: the run line and the offsets
set summary {}
set names [concat [lmap c $order {expr {[dict exists $sections $c] ? $c : [continue]}}] \
    [lmap c [dict keys $sections] {expr {$c in $order ? [continue] : $c}}]]
foreach corner $names {
    set lines [dict get $sections $corner]
    set runLine [lsearch -inline -regexp $lines {^Run at commit }]
    if {![regexp {^Run at commit (\S+)( with uncommitted changes)? on (\S+):} $runLine -> sectionCommit dirtyNote sectionDate]} {
        puts stderr "trim record: the section of $corner has no run line"
        exit 1
    }
    set met 0
    set missed 0
    set failed 0
    set worst ""
    set sum 0.0
    foreach line $lines {
        if {![regexp {^\| \d+ \|} $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        switch -glob -- [lindex $cells end] {
            met { incr met }
            missed { incr missed }
            "run failed*" { incr failed; continue }
            default {
                puts stderr "trim record: unparsed row in $corner: $line"
                exit 1
            }
        }
        set offset [lindex $cells end-1]
        if {![string is double -strict $offset]} {
            puts stderr "trim record: no offset in $corner: $line"
            exit 1
        }
        set sum [expr {$sum + abs($offset)}]
        if {$worst eq "" || abs($offset) > $worst} {
            set worst [expr {abs($offset)}]
        }
    }
    set counted [expr {$met + $missed}]
    set mean [expr {$counted ? [format %.4g [expr {$sum / $counted}]] : "none"}]
    set worst [expr {$worst eq "" ? "none" : [format %.4g $worst]}]
    lappend summary "| $corner | $sectionCommit[expr {$dirtyNote ne "" ? " (uncommitted changes)" : ""}] | $sectionDate | $met | $missed | $failed | $worst | $mean |"
}

# Write the record
set channel [open $record w]
puts $channel "# Trimmed offset over 30 mismatch samples\n"
puts $channel "Written by `make trim-record` (scripts/trim_record.tcl) from the extracted trim core and the schematics of the other blocks. Each run searches at 27 C and 1.8 V in the corner's process and sample, then holds the code at the corner. The figure offset_mv is held to 1 mV by the specification. A run of some corners rewrites their sections and keeps the others, and each section names the commit and date of its run.\n"
puts $channel "| Corner | Commit | Date | Met | Missed | No figure | Worst offset (mV) | Mean magnitude (mV) |"
puts $channel "|---|---|---|---|---|---|---|---|"
puts $channel [join $summary \n]
foreach corner $names {
    puts $channel "\n## $corner"
    puts -nonewline $channel [join [dict get $sections $corner] \n]
}
close $channel
puts "trim record: written to $record"
foreach line $summary {
    puts $line
}
