#!/usr/bin/env tclsh
# Trim mismatch record

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_figures.tcl]
cd $root

set samples 30
set cores [expr {[llength $argv] > 0 ? [lindex $argv 0] : 6}]
set corners [expr {[llength $argv] > 1 ? [split [lindex $argv 1] ,] : {tt ss_cold ss_hot ff_cold}}]
set out build/signoff/trim-record
set record doc/trim_record.md
set figures {trim_code residual_mv ota_offset_mv drift_mv latch_threshold_mv latch_share_mv resonator_ratio strobe_delay_ns offset_mv}

# Run the trim bench on every sample at every corner
set commit [exec git rev-parse --short HEAD]
set dirty [expr {[exec git status --porcelain --untracked-files=no] ne ""}]
puts "trim record: $samples samples at [join $corners {, }] on $commit"
set status [catch {exec signoff sim signoff/abetrim.toml trim --corner [join $corners ,] \
    --samples $samples -j $cores --out $out >@stdout 2>@stderr} message]
if {$status} {
    puts "signoff sim ended with an error, recording what ran: $message"
}

# Collect each run's figures; a run without them is recorded as a failure
set rows {}
set misses 0
set failures 0
foreach corner $corners {
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set log [file join $out spec trim ${corner}_sample_$sample command.log]
        set values {}
        set note ""
        if {![file exists $log]} {
            set note "no log"
        } else {
            set channel [open $log r]
            set text [read $channel]
            close $channel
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
            lappend rows "| $corner | $sample | [join [lrepeat [llength $figures] {}] { | }] | run failed: $note |"
            continue
        }
        set offset [lindex $values end]
        set verdict [expr {$offset <= 1.0 ? "met" : "missed"}]
        if {$verdict eq "missed"} {
            incr misses
        }
        set cells {}
        foreach value $values {
            lappend cells [format %.4g $value]
        }
        lappend rows "| $corner | $sample | [join $cells { | }] | $verdict |"
    }
}

# Write the record
set channel [open $record w]
puts $channel "# Trimmed offset over 30 mismatch samples\n"
puts $channel "Written by `make trim-record` (scripts/trim_record.tcl) from the extracted trim core and the schematics of the other blocks at commit $commit[expr {$dirty ? " with uncommitted changes" : ""}], on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]. The corners are [join $corners {, }]. Each run searches at 27 C and 1.8 V in the corner's process and sample, then holds the code at the corner. The figure offset_mv is held to 1 mV by the specification; $misses of [expr {[llength $corners] * $samples}] runs missed it and $failures gave no figure.\n"
puts $channel "| Corner | Sample | Code | Residual at 27 C (mV) | OTA1 offset (mV) | Drift (mV) | Latch threshold (mV) | Latch share (mV) | Cg/Cs1 | Strobe to bs (ns) | Offset (mV) | Result |"
puts $channel "|---|---|---|---|---|---|---|---|---|---|---|---|"
puts $channel [join $rows \n]
close $channel
puts "trim record: $misses missed, $failures failed; written to $record"
