# Bitstream DC error

package require Tcl 8.6

namespace eval dcerror {
    variable required {time v(clk) v(bs) v(inp) v(inn) v(vdd) v(rec)}
}

proc dcerror::fail {message} {
    return -code error -errorcode {DCERROR} $message
}

# Read the named columns of a wrdata table written with wr_singlescale and
# wr_vecnames, by default those of the modulator's record
proc dcerror::read_table {path {names {}}} {
    variable required
    if {![llength $names]} {
        set names $required
    }
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        fail "$path holds no data"
    }

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set indices {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            fail "$path has no column $name"
        }
        lappend indices $index
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            fail "$path line $number: expected [llength $header] fields, found [llength $fields]"
        }
        set row {}
        foreach index $indices {
            set value [lindex $fields $index]
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                fail "$path line $number: '$value' is not a number"
            }
            lappend row [expr {double($value)}]
        }
        lappend rows $row
    }
    return $rows
}

# Sample every signal at each falling clock edge, where the bit is settled
proc dcerror::samples {rows} {
    set clockHigh -1e99
    set clockLow 1e99
    foreach row $rows {
        set clock [lindex $row 1]
        if {$clock > $clockHigh} {set clockHigh $clock}
        if {$clock < $clockLow} {set clockLow $clock}
    }
    if {$clockHigh - $clockLow < 0.5} {
        fail "the clock does not switch"
    }
    set threshold [expr {($clockHigh + $clockLow) / 2.0}]

    set result {}
    set previous [lindex $rows 0 1]
    foreach row [lrange $rows 1 end] {
        lassign $row time clock bit inp inn vdd record
        if {$previous >= $threshold && $clock < $threshold} {
            set sign [expr {$bit > $vdd / 2.0 ? 1 : -1}]
            lappend result [list $sign [expr {($inp - $inn) / $vdd}] [expr {$record > $vdd / 2.0}]]
        }
        set previous $clock
    }
    return $result
}

# Weight a record with a triangle of its own length
proc dcerror::triangular_average {values} {
    set count [llength $values]
    if {$count == 0} {
        fail "empty record"
    }
    set sum 0.0
    set weights 0.0
    for {set index 0} {$index < $count} {incr index} {
        set weight [expr {min($index + 1, $count - $index)}]
        set sum [expr {$sum + $weight * [lindex $values $index]}]
        set weights [expr {$weights + $weight}]
    }
    return [expr {$sum / $weights}]
}

# Split the samples into record windows: settle, then average
proc dcerror::windows {samples settle clocks} {
    set windows {}
    set current {}
    foreach sample [concat $samples [list {0 0 0}]] {
        if {[lindex $sample 2]} {
            lappend current $sample
            continue
        }
        if {[llength $current] > 0} {
            if {[llength $current] < $settle + $clocks} {
                fail "a record window holds [llength $current] clocks, fewer than $settle + $clocks"
            }
            lappend windows [lrange $current $settle [expr {$settle + $clocks - 1}]]
            set current {}
        }
    }
    if {[llength $windows] == 0} {
        fail "no record window is marked"
    }
    return $windows
}

# Measure each window and return the figures
proc dcerror::measure {path settle clocks} {
    set windows [windows [samples [read_table $path]] $settle $clocks]
    set figures {}
    set worst -1.0
    set index 0
    foreach window $windows {
        incr index
        set bits {}
        set inputs {}
        foreach sample $window {
            lappend bits [lindex $sample 0]
            lappend inputs [lindex $sample 1]
        }
        set average [triangular_average $bits]
        set expected [triangular_average $inputs]
        set error [expr {100.0 * abs($average - $expected)}]
        lappend figures window${index}_input_fs $expected window${index}_average_fs $average window${index}_error_pct $error
        if {$error > $worst} {
            set worst $error
        }
    }
    lappend figures dc_error_pct $worst
    return $figures
}

proc dcerror::main {arguments} {
    set settle 32
    set clocks 256
    set path ""
    foreach {option value} $arguments {
        switch -- $option {
            --settle {set settle $value}
            --clocks {set clocks $value}
            --data {set path $value}
            default {fail "unknown option $option"}
        }
    }
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            fail "give --data FILE or set SIGNOFF_DIR"
        }
        set path [file join $::env(SIGNOFF_DIR) bitstream.txt]
    }
    puts "dc_error: reading $path"
    foreach {name value} [measure $path $settle $clocks] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dcerror::main $argv} message]} {
        puts stderr "dc_error: $message"
        exit 1
    }
}
