# Datasheet curves from wrdata tables

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] dc_error.tcl]

namespace eval curves {}

proc curves::fail {message} {
    return -code error -errorcode {CURVES} $message
}

# Read the named columns of a wrdata table, which must hold two rows at least
proc curves::read_table {path names} {
    set rows [dcerror::read_table $path $names]
    if {[llength $rows] < 2} {
        fail "$path holds fewer than two rows"
    }
    return $rows
}

# Unity-gain frequency and phase margin from rows of frequency, gain in dB and phase in degrees.
# Both are interpolated linearly in frequency at the first fall through 0 dB, as ngspice's
# meas does, so they match the bench's own figures.
proc curves::crossing {rows} {
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        lassign $previous f0 g0 p0
        lassign $row f1 g1 p1
        if {$g0 >= 0 && $g1 < 0} {
            set ugf [expr {$f0 + ($f1 - $f0) * $g0 / ($g0 - $g1)}]
            set phase [expr {$p0 + ($p1 - $p0) * ($ugf - $f0) / ($f1 - $f0)}]
            return [list $ugf [expr {180.0 + $phase}]]
        }
        set previous $row
    }
    fail "the loop gain never falls through 0 dB"
}

# The trial code from rows of time, trim_en, done and the bits, most significant first.
# Returns the start time, the time done rose, and the times at which the code changed with the new code.
# A code held for less than settle seconds is dropped, because bits that switch together
# can pass the threshold in different rows.
proc curves::search_steps {rows {settle 5e-9}} {
    set high 0.0
    foreach row $rows {
        set high [expr {max($high, [lindex $row 1])}]
    }
    set threshold [expr {$high / 2.0}]
    if {$threshold < 0.3} {
        fail "trim_en never rises"
    }

    set start ""
    set finish ""
    set steps {}
    set last -1
    foreach row $rows {
        set time [lindex $row 0]
        set code 0
        foreach level [lrange $row 3 end] {
            set code [expr {2 * $code + ($level > $threshold)}]
        }
        if {$start eq "" && [lindex $row 1] > $threshold} {
            set start $time
        }
        if {$start ne "" && $finish eq "" && [lindex $row 2] > $threshold} {
            set finish $time
        }
        if {$code != $last} {
            lappend steps [list $time $code]
            set last $code
        }
    }
    if {$start eq ""} {
        fail "trim_en never rises"
    }
    if {$finish eq ""} {
        fail "done never rises after trim_en"
    }

    # Drop the short codes and merge what they split
    set held {}
    foreach step $steps next [lrange $steps 1 end] {
        if {$next ne "" && [lindex $next 0] - [lindex $step 0] < $settle} {
            continue
        }
        if {[llength $held] && [lindex $held end 1] == [lindex $step 1]} {
            continue
        }
        lappend held $step
    }
    return [list $start $finish $held]
}
