# Truncation tolerance comparison figures

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] trim_figures.tcl]

namespace eval trtol {
    # Difference allowed at each strobe and residual allowed where the codes part, mV at OTA1's input
    variable strobeLimit 0.05
    variable strobes 7
}

# OTA1's differential output at each strobe of the search, in mV
proc trtol::strobe_outputs {log} {
    variable strobes
    set values {}
    for {set strobe 1} {$strobe <= $strobes} {incr strobe} {
        lappend values [trimfig::figure $log strobe${strobe}_vod_mv]
    }
    return $values
}

# Step of the first bit, most significant first, in which two codes differ; 0 if none
proc trtol::first_difference {code other} {
    set step 0
    foreach bit [trimfig::code_bits $code] otherBit [trimfig::code_bits $other] {
        incr step
        if {$bit != $otherBit} {
            return $step
        }
    }
    return 0
}

# Compare two searches of one die, one log for each setting, through OTA1's
# open-loop gain. Strobes after the step in which the codes part try other
# codes, so only those up to it are compared.
proc trtol::compare_search {log other gain} {
    variable strobeLimit
    variable strobes
    if {![string is double -strict $gain] || $gain <= 1.0} {
        trimfig::fail "the open-loop gain $gain is not a number above 1"
    }
    set code [trimfig::code_value [trimfig::figure $log trim_code]]
    set otherCode [trimfig::code_value [trimfig::figure $other trim_code]]
    set outputs [strobe_outputs $log]
    set otherOutputs [strobe_outputs $other]

    set parted [first_difference $code $otherCode]
    set last [expr {$parted ? $parted : $strobes}]
    set worst -1.0
    set worstStrobe 0
    for {set strobe 1} {$strobe <= $last} {incr strobe} {
        set difference [expr {abs([lindex $outputs $strobe-1] - [lindex $otherOutputs $strobe-1]) / $gain}]
        if {$difference > $worst} {
            set worst $difference
            set worstStrobe $strobe
        }
    }

    # Where the codes part, both residuals at that strobe must lie near zero
    set residual 0.0
    if {$parted} {
        set residual [expr {max(abs([lindex $outputs $parted-1]), abs([lindex $otherOutputs $parted-1])) / $gain}]
    }
    set met [expr {$worst <= $strobeLimit && $residual <= $strobeLimit}]
    return [dict create code $code other_code $otherCode parted $parted worst_mv $worst \
        worst_strobe $worstStrobe residual_mv $residual met $met]
}

# Compare a figure under two settings with a tenth of its margin to the
# limit, the margin taken at the reference setting
proc trtol::compare_figure {value reference bound limit} {
    foreach {name number} [list value $value reference $reference limit $limit] {
        if {![string is double -strict $number]} {
            trimfig::fail "the $name $number is not a number"
        }
    }
    switch -- $bound {
        min { set margin [expr {$reference - $limit}] }
        max { set margin [expr {$limit - $reference}] }
        default { trimfig::fail "the bound $bound is neither min nor max" }
    }
    if {$margin <= 0} {
        trimfig::fail "the reference $reference does not meet the $bound $limit"
    }
    set difference [expr {abs($value - $reference)}]
    return [dict create difference $difference margin $margin share [expr {$difference / $margin}] \
        met [expr {$difference <= 0.1 * $margin}]]
}

# Bound and limit of a named row in a limits file, as {min 60} or {max 1}
proc trtol::row_limit {text row} {
    set found {}
    set name ""
    set bounds {}
    foreach line [concat [split $text \n] {{[[end]]}}] {
        if {[regexp {^\s*\[\[} $line]} {
            if {$name eq $row} {
                lappend found $bounds
            }
            set name ""
            set bounds {}
        } elseif {[regexp {^\s*name\s*=\s*"([^"]*)"\s*$} $line -> value]} {
            set name $value
        } elseif {[regexp {^\s*(min|max)\s*=\s*(\S+)\s*$} $line -> bound value]} {
            lappend bounds $bound $value
        }
    }
    if {[llength $found] != 1} {
        trimfig::fail "the limits name row $row [llength $found] times, not once"
    }
    set bounds [lindex $found 0]
    if {[llength $bounds] != 2} {
        trimfig::fail "row $row has [expr {[llength $bounds] / 2}] bounds, not one"
    }
    if {![string is double -strict [lindex $bounds 1]]} {
        trimfig::fail "row $row: [join $bounds { }] is not a number"
    }
    return $bounds
}
