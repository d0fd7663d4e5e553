#!/usr/bin/env tclsh
# Abetrim modulator at two DC inputs

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts decks.tcl]
source [file join $root scripts dc_error.tcl]

# Each deck converts its own input, in FS, with the code that the search found
set inputs {negative -0.25 positive 0.25}
set settleClocks 32
set averageClocks 256

proc give_up {message} {
    puts stderr "modulator bench cannot run: $message"
    exit 1
}

# Trim on the tester at 27 C and 1.8 V, with this corner's process
if {[catch {decks::start $root} found]} {
    give_up $found
}
lassign $found work image header code
puts "search found code $code"

# Convert both inputs at once, each deck with the code on the static pins
if {[catch {decks::convert $root $work $header $image $code $inputs} logs]} {
    give_up $logs
}

# Measure each bitstream
set errors {}
set results {}
set idd {}
foreach {name input} $inputs {
    if {[catch {
        lappend idd [trimfig::figure [dict get $logs $name] idd_ma]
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
if {[llength $errors]} {
    give_up [join $errors "; "]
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
