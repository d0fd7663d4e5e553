#!/usr/bin/env tclsh
# Truncation tolerance record

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trtol.tcl]
source [file join $root scripts decks.tcl]
cd $root

set cores 6
set reuse 0
foreach argument $argv {
    if {$argument eq "--reuse"} {
        set reuse 1
    } elseif {[string is integer -strict $argument] && $argument > 0} {
        set cores $argument
    } else {
        puts stderr "usage: trtol_record.tcl ?cores? ?--reuse?"
        exit 2
    }
}
set corners {tt ss_cold ss_hot ff_cold}
set benchCorners {tt ss_cold}
set samples 4
set record doc/trtol_record.md
set settings {7 signoff/abetrim.toml 1 sweeps/trtol1.toml}
set figures {
    modulator dc_error_pct dc_tracking
    modulator idd_ma supply_current
    startup settle_us startup
    model_dc agreement_pct model_agreement
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc simulate {arguments} {
    puts "== signoff sim [join $arguments]"
    if {[catch {exec signoff sim {*}$arguments >@stdout 2>@stderr} message]} {
        puts "signoff sim ended with an error, recording what ran: $message"
    }
}

# Corner of a run folder, from its name
proc corner_of {name} {
    global corners
    foreach corner $corners {
        if {$name eq $corner || [string match ${corner}_* $name]} {
            return $corner
        }
    }
    return ""
}

# Run the trim bench on mismatch samples, the benches on the nominal die, both
# settings, and OTA1's loop at the tester's temperature and supply for its gain
set commit [exec git rev-parse --short HEAD]
set dirty [expr {[exec git status --porcelain --untracked-files=no] ne ""}]
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
if {!$reuse} {
    foreach {setting config} $settings {
        simulate [list $config trim --corner [join $corners ,] --samples $samples -j $cores \
            --out build/signoff/trtol$setting-trim]
        simulate [list $config modulator startup model_dc --corner [join $benchCorners ,] --samples 0 \
            -j $cores --out build/signoff/trtol$setting-benches]
    }
    simulate [list signoff/abetrim.toml ota1_loop --corner [join $corners ,] --samples $samples \
        --at temp=27 --at vdd=1.8 --at dvdd=1.8 -j $cores --out build/signoff/trtol-gain]
    set channel [open build/signoff/trtol-runs.txt w]
    puts $channel "commit $commit[expr {$dirty ? " with uncommitted changes" : ""}], on $date"
    close $channel
}

# Say which commit the runs come from; a record of unknown runs is refused
if {[catch {string trim [read_text build/signoff/trtol-runs.txt]} runs] || $runs eq ""} {
    puts stderr "trtol record: build/signoff/trtol-runs.txt does not say which commit the runs come from"
    exit 1
}

# Least open-loop gain of OTA1 at each corner
set gains {}
set problems {}
foreach folder [glob -nocomplain -type d build/signoff/trtol-gain/spec/ota1_loop/*] {
    set corner [corner_of [file tail $folder]]
    set logs [glob -nocomplain -directory $folder *.log]
    if {$corner eq "" || [llength $logs] == 0} {
        lappend problems "[file tail $folder]: no corner or no log"
        continue
    }
    set found 0
    foreach log $logs {
        set text [read_text $log]
        if {[catch {decks::check_log [file tail $folder] $text} message]} {
            lappend problems $message
            set found 1
            continue
        }
        if {![catch {trimfig::figure $text dc_gain_db} decibels]} {
            set gain [expr {10.0 ** ($decibels / 20.0)}]
            if {![dict exists $gains $corner] || $gain < [dict get $gains $corner]} {
                dict set gains $corner $gain
            }
            set found 1
        }
    }
    if {!$found} {
        lappend problems "[file tail $folder]: no dc_gain_db"
    }
}

# Compare every search of a die run under both settings
proc search_log {folder} {
    foreach path [list [file join $folder search search.log] [file join $folder search.log]] {
        if {[file exists $path]} {
            return [read_text $path]
        }
    }
    return -code error "no search log"
}
set searches {}
set pairs {}
foreach folder [lsort [glob -nocomplain -type d build/signoff/trtol7-trim/spec/trim/*]] {
    lappend pairs $folder [string map {trtol7-trim trtol1-trim} $folder]
}
foreach bench {modulator model_dc} {
    foreach folder [lsort [glob -nocomplain -type d build/signoff/trtol7-benches/spec/$bench/*]] {
        lappend pairs $folder [string map {trtol7-benches trtol1-benches} $folder]
    }
}
set searchesMet 0
foreach {folder other} $pairs {
    set name [file tail $folder]
    set corner [corner_of $name]
    set bench [file tail [file dirname $folder]]
    set die [expr {[regexp {sample_(\d+)} $name -> sample] ? "sample $sample" : "nominal ($bench)"}]
    if {[catch {
        if {![dict exists $gains $corner]} {
            error "no gain at $corner"
        }
        set gain [dict get $gains $corner]
        set result [trtol::compare_search [search_log $folder] [search_log $other] $gain]
    } message]} {
        lappend searches "| $corner | $die | | | | | | | no comparison ($message) |"
        continue
    }
    dict with result {
        set verdict [expr {$met ? "met" : "not met"}]
        set where [expr {$parted ? "step $parted" : "none"}]
        lappend searches [format "| %s | %s | %.1f | %d | %d | %s | %.4f | %d | %s | %s |" $corner $die $gain \
            $code $other_code $where $worst_mv $worst_strobe \
            [expr {$parted ? [format %.4f $residual_mv] : "-"}] $verdict]
        incr searchesMet $met
    }
}

# Compare the benches' figures with a tenth of their margin at trtol 1
set limits [read_text signoff/abetrim.limits.toml]
set benchRows {}
set benchesMet 0
foreach corner $benchCorners {
    foreach {bench figure row} $figures {
        set folder build/signoff/trtol7-benches/spec/$bench/$corner
        set other [string map {trtol7-benches trtol1-benches} $folder]
        if {[catch {
            set values {}
            foreach path [list $folder $other] {
                set log [file join $path command.log]
                if {![file exists $log]} {
                    set log [file join $path run.log]
                }
                if {![file exists $log]} {
                    error "no log in $path"
                }
                lappend values [trimfig::figure [read_text $log] $figure]
            }
            lassign [trtol::row_limit $limits $row] bound limit
            set result [trtol::compare_figure {*}$values $bound $limit]
        } message]} {
            lappend benchRows "| $bench | $corner | $figure | | | | | | no comparison ($message) |"
            continue
        }
        dict with result {
            lappend benchRows [format "| %s | %s | %s | %.5g | %.5g | %.3g | %s %s | %.3g | %s |" $bench $corner $figure \
                {*}$values $difference $bound $limit $share [expr {$met ? "met" : "not met"}]]
            incr benchesMet $met
        }
    }
}

# Write the record
set gainText {}
foreach corner $corners {
    if {[dict exists $gains $corner]} {
        lappend gainText [format "%s %.1f" $corner [dict get $gains $corner]]
    }
}
set channel [open $record w]
puts $channel "# Truncation tolerance comparison\n"
puts $channel "Written by `make trtol-compare` (scripts/trtol_record.tcl) on $date, from runs on $runs. The view is the extracted trim core with the schematics of the other blocks. Every deck that holds the trim logic runs once with xtrtol=7, as the decks set it (signoff/abetrim.toml), and once with xtrtol=1, the setting that ngspice takes for a deck with XSPICE devices (sweeps/trtol1.toml). OTA1's differential output at each strobe of the search is referred to its input through the least open-loop DC gain of OTA1 at the corner, read by `ota1_loop` at 27 C and 1.8 V on the nominal die and $samples mismatch samples ([join $gainText {, }]). The samples of `ota1_loop` are not the same dies as those of `trim`, because the two decks draw their mismatch in another order, so the least gain stands for every die. Strobes after the step in which the two searches part try other codes, so they are not compared. A search is met where every strobe compared differs by at most [format %.2f $trtol::strobeLimit] mV and, where the codes part, both residuals at that strobe lie within [format %.2f $trtol::strobeLimit] mV of zero. A bench figure is met where it moves by at most a tenth of its margin to the row's limit at trtol 1. The limits of supply_current and model_agreement serve at ss_cold as well, though those rows are judged at tt only. [llength $searches] searches were compared and $searchesMet were met, and $benchesMet of [llength $benchRows] bench figures were met.\n"
if {[llength $problems]} {
    puts $channel "Gain runs left out: [join $problems {; }].\n"
}
puts $channel "## Search strobes\n"
puts $channel "| Corner | Die | OTA1 gain | Code, xtrtol 7 | Code, trtol 1 | Codes part | Worst difference (mV) | At strobe | Residual where they part (mV) | Result |"
puts $channel "|---|---|---|---|---|---|---|---|---|---|"
puts $channel [join $searches \n]
puts $channel "\n## Bench figures\n"
puts $channel "| Bench | Corner | Figure | xtrtol 7 | trtol 1 | Difference | Limit | Share of margin | Result |"
puts $channel "|---|---|---|---|---|---|---|---|---|"
puts $channel [join $benchRows \n]
close $channel
puts "trtol record: $searchesMet of [llength $searches] searches and $benchesMet of [llength $benchRows] bench figures met; written to $record"
