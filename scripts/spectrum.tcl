# Output spectrum and SNDR

package require Tcl 8.6
package require math::fourier
source [file join [file dirname [file normalize [info script]]] dc_error.tcl]

namespace eval spectrum {
    # Integrator outputs in the tone deck's table, by the names of their figures
    variable integrators {v1p v(xdut.v1p) v1n v(xdut.v1n) v2p v(xdut.v2p) v2n v(xdut.v2n)}
}

proc spectrum::fail {message} {
    return -code error -errorcode {SPECTRUM} $message
}

# Read one sample a line; blank lines are skipped
proc spectrum::read_record {path} {
    if {![file readable $path]} {
        fail "cannot read the record $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set samples {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set value [string trim $line]
        if {$value eq ""} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            fail "line $number of $path is not a number: $value"
        }
        lappend samples $value
    }
    if {[llength $samples] == 0} {
        fail "the record $path holds no samples"
    }
    return $samples
}

# Hann window over n samples, periodic form for coherent records
proc spectrum::hann {n} {
    set window {}
    set pi [expr {acos(-1)}]
    for {set i 0} {$i < $n} {incr i} {
        lappend window [expr {0.5 - 0.5 * cos(2.0 * $pi * $i / $n)}]
    }
    return $window
}

# Power of each bin from 0 to n/2 of a Hann-windowed record
proc spectrum::bin_powers {samples} {
    set n [llength $samples]
    if {$n < 64 || ($n & ($n - 1)) != 0} {
        fail "the record holds $n samples, not a power of 2 of at least 64"
    }
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($n)}]
    set windowed [lmap value $samples weight [hann $n] {expr {($value - $mean) * $weight}}]
    set powers {}
    foreach bin [lrange [math::fourier::dft $windowed] 0 [expr {$n / 2}]] {
        lassign $bin re im
        lappend powers [expr {$re * $re + $im * $im}]
    }
    return $powers
}

# SNDR in dB of a coherent tone in the band below fs / (2 osr).
# The tone takes its bin and two on either side (the Hann main lobe), and the
# lowest three bins are left out as DC. Returns a dict of sndr_db, the band's
# last bin, and the signal and noise powers.
proc spectrum::sndr {samples osr tone} {
    set powers [bin_powers $samples]
    set n [llength $samples]
    set edge [expr {$n / (2 * $osr)}]
    if {![string is integer -strict $tone] || $tone < 5 || $tone > $edge - 2} {
        fail "tone bin $tone lies outside the band of bins 5 to [expr {$edge - 2}]"
    }
    set signal 0.0
    set noise 0.0
    for {set bin 3} {$bin <= $edge} {incr bin} {
        set power [lindex $powers $bin]
        if {abs($bin - $tone) <= 2} {
            set signal [expr {$signal + $power}]
        } else {
            set noise [expr {$noise + $power}]
        }
    }
    if {$signal <= 0.0} {
        fail "the record holds no signal at bin $tone"
    }
    if {$noise <= 0.0} {
        fail "the record holds no noise in the band, so its SNDR is not defined"
    }
    return [dict create sndr_db [expr {10.0 * log10($signal / $noise)}] edge_bin $edge \
        signal $signal noise $noise]
}

# Figures of a coherent tone in the band below fs / (2 osr): sndr_db, snr_db
# without the 2nd and 3rd harmonics, and hd2_dbc and hd3_dbc, each harmonic
# its bin and two on either side like the tone. A harmonic above the band's
# last bin but two is not measured: its key is left out of the dict and its
# name is listed under absent, and its power counts as noise where it falls
# in the band.
proc spectrum::figures {samples osr tone} {
    set index 0
    foreach value $samples {
        incr index
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            fail "sample $index is not a number: $value"
        }
    }
    set powers [bin_powers $samples]
    set n [llength $samples]
    set edge [expr {$n / (2 * $osr)}]
    if {![string is integer -strict $tone] || $tone < 5 || $tone > $edge - 2} {
        fail "tone bin $tone lies outside the band of bins 5 to [expr {$edge - 2}]"
    }

    # Sort the band's bins into tone, harmonics and noise
    set lobes [dict create signal $tone]
    set absent {}
    foreach order {2 3} {
        set bin [expr {$order * $tone}]
        if {$bin <= $edge - 2} {
            dict set lobes hd$order $bin
        } else {
            lappend absent hd${order}_dbc
        }
    }
    set sums [dict create noise 0.0]
    dict for {name center} $lobes {
        dict set sums $name 0.0
    }
    for {set bin 3} {$bin <= $edge} {incr bin} {
        set part noise
        dict for {name center} $lobes {
            if {abs($bin - $center) <= 2} {
                set part $name
            }
        }
        dict set sums $part [expr {[dict get $sums $part] + [lindex $powers $bin]}]
    }

    # Ratios in dB
    set signal [dict get $sums signal]
    set noise [dict get $sums noise]
    if {$signal <= 0.0} {
        fail "the record holds no signal at bin $tone"
    }
    if {$noise <= 0.0} {
        fail "the record holds no noise in the band besides the harmonics, so its SNR is not defined"
    }
    set distortion $noise
    set result [dict create edge_bin $edge signal $signal noise $noise absent $absent]
    foreach order {2 3} {
        if {![dict exists $sums hd$order]} {
            continue
        }
        set power [dict get $sums hd$order]
        if {$power <= 0.0} {
            fail "the record holds no power at the harmonic bin [dict get $lobes hd$order]"
        }
        set distortion [expr {$distortion + $power}]
        dict set result hd${order}_dbc [expr {10.0 * log10($power / $signal)}]
    }
    dict set result sndr_db [expr {10.0 * log10($signal / $distortion)}]
    dict set result snr_db [expr {10.0 * log10($signal / $noise)}]
    return $result
}

# Mean and sample standard deviation of a set of figures
proc spectrum::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "a spread needs at least 2 values, not $count"
    }
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            fail "$value is not a number"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [dict create mean $mean std [expr {sqrt($squares / ($count - 1))}]]
}

# Read the tone deck's table: the decisions on the falling clock edges inside
# its one record window, which must hold exactly clocks of them, and the least
# and greatest voltage of each integrator output over the window
proc spectrum::tone_table {path clocks} {
    variable integrators
    set rows [dcerror::read_table $path [concat $dcerror::required [dict values $integrators]]]

    # Decisions in the record window
    set bits {}
    set windows 0
    set previous 0
    foreach sample [dcerror::samples $rows] {
        lassign $sample sign input inside
        if {$inside} {
            if {!$previous} {
                incr windows
            }
            lappend bits $sign
        }
        set previous $inside
    }
    if {$windows != 1} {
        fail "$path marks $windows record windows, not 1"
    }
    if {[llength $bits] != $clocks} {
        fail "the record window of $path holds [llength $bits] decisions, not $clocks"
    }

    # Extremes of each output in the window
    set first [llength $dcerror::required]
    set swings [dict create]
    foreach row $rows {
        if {[lindex $row 6] <= [lindex $row 5] / 2.0} {
            continue
        }
        set column $first
        foreach name [dict keys $integrators] {
            set value [lindex $row $column]
            incr column
            if {![dict exists $swings $name]} {
                dict set swings $name [list $value $value]
                continue
            }
            lassign [dict get $swings $name] low high
            dict set swings $name [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
        }
    }
    return [dict create bits $bits swings $swings]
}
