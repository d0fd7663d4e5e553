#!/usr/bin/env tclsh
# Abetrim modulator at two DC inputs

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts dc_error.tcl]
source [file join $root scripts levels.tcl]

# Each deck runs the whole production sequence on its own input, in FS
set inputs {negative -0.25 positive 0.25}
set settleClocks 32
set averageClocks 256

proc give_up {message} {
    puts stderr "modulator bench cannot run: $message"
    exit 1
}

namespace import levels::read_file levels::write_file

# Return the last value printed as "name = number" in a log
proc figure {log name} {
    set value ""
    foreach line [split $log \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> number]} {
            set value $number
        }
    }
    if {![string is double -strict $value]} {
        error "no figure $name"
    }
    return $value
}

# Check the environment
foreach name {DIR HEADER NETLIST} {
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
        give_up "SIGNOFF_$name is not set; run the bench through signoff"
    }
}
if {[auto_execok ngspice] eq ""} {
    give_up "ngspice is not installed"
}
set work $env(SIGNOFF_DIR)
set image [file join $root build logic trim_search.vvp]
if {![file exists $image]} {
    give_up "$image is missing; run make build"
}

# Write the macro's levels once for both decks
set levelsPath [file join $work levels.spice]
if {[catch {levels::write $root $env(SIGNOFF_NETLIST) $levelsPath {}} message]} {
    give_up $message
}

# Write one deck for each input
set header [read_file $env(SIGNOFF_HEADER)]
set body [split [read_file [file join $root benches modulator.sp]] \n]
foreach {name input} $inputs {
    set folder [file join $work $name]
    file mkdir $folder
    set link [file join $folder trim_search.vvp]
    file delete $link
    file link -symbolic $link $image
    set deck [join [list [lindex $body 0] $header \
        ".include \"$env(SIGNOFF_NETLIST)\"" ".include \"$levelsPath\"" \
        ".param dc_input=$input" {*}[lrange $body 1 end]] \n]
    write_file [file join $folder $name.sp] $deck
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
set codes {}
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
        lappend idd [figure $log idd_ma]
        lappend codes [figure $log trim_code]
        set done [figure $log done_read]
        if {$done < 0.9} {
            error "trim_done was low when the tester read the code ($done of vdd)"
        }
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
lassign $codes negativeCode positiveCode
puts "trim_code = $negativeCode"
if {$negativeCode != $positiveCode} {
    puts stderr "modulator: the two decks found codes $negativeCode and $positiveCode"
    exit 1
}
puts [format "dc_error_pct = %.6g" $worst]
puts [format "idd_ma = %.6g" [expr {([lindex $idd 0] + [lindex $idd 1]) / 2.0}]]
