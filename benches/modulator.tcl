#!/usr/bin/env tclsh
# Abetrim modulator at two DC inputs

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts dc_error.tcl]
source [file join $root scripts levels.tcl]
source [file join $root scripts trim_figures.tcl]

# Each deck converts its own input, in FS, with the code that the search found
set inputs {negative -0.25 positive 0.25}
set settleClocks 32
set averageClocks 256

proc give_up {message} {
    puts stderr "modulator bench cannot run: $message"
    exit 1
}

namespace import levels::read_file levels::write_file

# Check the environment and the logic image
if {[catch {levels::environment $root} found]} {
    give_up $found
}
lassign $found work image

# Write the macro's levels; the search deck brings its own stand-in for integrator 2
foreach {name skip} {levels.spice {} search_levels.spice {integrator2.spice}} {
    if {[catch {levels::write $root $env(SIGNOFF_NETLIST) [file join $work $name] $skip} message]} {
        give_up $message
    }
}

# Write a deck in its own folder, with the logic image linked beside it
proc write_deck {name body header levels params} {
    global env work image
    set folder [file join $work $name]
    file mkdir $folder
    set link [file join $folder trim_search.vvp]
    file delete $link
    file link -symbolic $link $image
    set lines [split $body \n]
    set deck [join [list [lindex $lines 0] $header ".include \"$env(SIGNOFF_NETLIST)\"" \
        ".include \"[file join $work $levels]\"" {*}$params {*}[lrange $lines 1 end]] \n]
    write_file [file join $folder $name.sp] $deck
}

# Trim on the tester at 27 C and 1.8 V, with this corner's process
set header [read_file $env(SIGNOFF_HEADER)]
if {[catch {trimfig::header_at $header 27 1.8} testerHeader]} {
    give_up $testerHeader
}
write_deck search [read_file [file join $root benches trim_search.sp]] $testerHeader search_levels.spice {}
cd [file join $work search]
puts "== ngspice search (27 C, 1.8 V)"
set status [catch {exec ngspice -b -o search.log search.sp >& search.out} message]
set log [read_file search.log]
foreach line [split $log \n] {
    puts "search| $line"
}
if {$status} {
    give_up "ngspice search failed: $message"
}
foreach line [split $log \n] {
    if {[regexp {^\s*(Error|ERROR|Fatal)\b|Timestep too small|Unable to open input file} $line]} {
        give_up "search: [string trim $line]"
    }
}
if {[catch {
    set code [trimfig::code_value [trimfig::figure $log trim_code]]
    if {[trimfig::figure $log done_read] < 0.5} {
        error "trim_done was low when the tester read the code"
    }
} message]} {
    give_up "search: $message"
}
puts "search found code $code"

# Write one deck for each input, with the code on the static pins
set params {}
set bit 0
foreach value [trimfig::code_bits $code] {
    lappend params ".param code_b[incr bit]=$value"
}
foreach {name input} $inputs {
    write_deck $name [read_file [file join $root benches modulator.sp]] $header levels.spice \
        [list {*}$params ".param dc_input=$input"]
}

# Start both decks at once, each in its own folder
set runs {}
foreach {name input} $inputs {
    cd [file join $work $name]
    puts "== ngspice $name ($input FS)"
    if {[catch {open |[list ngspice -b -o $name.log $name.sp >& $name.out] w} channel]} {
        give_up "ngspice $name did not start: $channel"
    }
    lappend runs $name $channel
}
cd $work

# Wait for both; close reports a non-zero exit
set failed {}
foreach {name channel} $runs {
    if {[catch {close $channel} message]} {
        lappend failed "ngspice $name failed: $message"
    }
    puts "== ngspice $name finished"
}

# Check each log and measure its bitstream
set errors {}
set results {}
set idd {}
foreach {name input} $inputs {
    set logPath [file join $work $name $name.log]
    if {![file exists $logPath]} {
        lappend errors "$name: no log"
        continue
    }
    set log [read_file $logPath]

    # Echo the log under the deck's name, so that its own idd_ma is not taken for the figure
    foreach line [split $log \n] {
        puts "$name| $line"
    }
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\b|Timestep too small|Unable to open input file} $line]} {
            lappend errors "$name: [string trim $line]"
        }
    }
    if {[catch {
        lappend idd [trimfig::figure $log idd_ma]
        set figures [dcerror::measure [file join $work $name bitstream.txt] $settleClocks $averageClocks]
        if {[llength [dict keys $figures window*_error_pct]] != 1} {
            error "the bitstream holds [llength [dict keys $figures window*_error_pct]] record windows, not 1"
        }
        dict set results $name input_fs [dict get $figures window1_input_fs]
        dict set results $name average_fs [dict get $figures window1_average_fs]
        dict set results $name error_pct [dict get $figures dc_error_pct]
    } message]} {
        lappend errors "$name: $message"
    }
}
foreach message [concat $failed $errors] {
    puts stderr "modulator: $message"
}
if {[llength $failed] || [llength $errors]} {
    exit 1
}

# Report each input, then the worse error and the mean current
set worst -1.0
foreach {name input} $inputs {
    foreach key {input_fs average_fs error_pct} {
        puts [format "%s_%s = %.6g" $name $key [dict get $results $name $key]]
    }
    set worst [expr {max($worst, [dict get $results $name error_pct])}]
}
puts "trim_code = $code"
puts [format "dc_error_pct = %.6g" $worst]
puts [format "idd_ma = %.6g" [expr {([lindex $idd 0] + [lindex $idd 1]) / 2.0}]]
