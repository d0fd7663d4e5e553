#!/usr/bin/env tclsh
# DC agreement record of transistors and model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_figures.tcl]
cd $root

set out build/signoff/model-dc
set record doc/model_dc.md
set inputs {minus_half -0.5 minus_quarter -0.25 zero 0 plus_quarter 0.25 plus_half 0.5}

# Run the bench at the typical corner
set commit [exec git rev-parse --short HEAD]
set dirty [expr {[exec git status --porcelain --untracked-files=no] ne ""}]
puts "model_dc record: tt on $commit"
set status [catch {exec signoff sim signoff/abetrim.toml model_dc --corner tt --out $out >@stdout 2>@stderr} message]
if {$status} {
    puts "signoff sim ended with an error, recording what ran: $message"
}

# Collect the figures; a run without them is recorded as a failure
set log [file join $out spec model_dc tt command.log]
set rows {}
set summary "The run gave no figures"
if {![file exists $log]} {
    set summary "The run left no log"
} else {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![catch {
        foreach {name input} $inputs {
            set cells [list $input]
            foreach suffix {transistors_fs model_fs difference_pct} {
                lappend cells [format %.4f [trimfig::figure $text ${name}_$suffix]]
            }
            lappend rows "| [join $cells { | }] |"
        }
        set code [trimfig::figure $text trim_code]
        set agreement [trimfig::figure $text agreement_pct]
    } message]} {
        set verdict [expr {$agreement <= 0.5 ? "meets" : "misses"}]
        set summary "The worst difference is [format %.4f $agreement] % FS at code [format %.0f $code], which $verdict the 0.5 % FS of the specification"
    } else {
        set summary "The run gave no figures ($message)"
    }
}

# Write the record
set channel [open $record w]
puts $channel "# DC agreement of transistors and model\n"
puts $channel "Written by `make model-dc` (scripts/model_dc_record.tcl) at commit $commit[expr {$dirty ? " with uncommitted changes" : ""}], on [clock format [clock seconds] -format %Y-%m-%d -gmt 1], at tt. The transistor view is the extracted trim core with the schematics of the other blocks. Both views hold the code that the search finds on the nominal die at 27 C and 1.8 V, and each average is the 256-clock triangular average after 32 settling clocks. The model's thermal noise is a .noise estimate. $summary.\n"
if {[llength $rows]} {
    puts $channel "| Input (FS) | Transistors (FS) | Model (FS) | Difference (% FS) |"
    puts $channel "|---|---|---|---|"
    puts $channel [join $rows \n]
}
close $channel
puts "model_dc record: $summary; written to $record"
