# Output spectrum and SNDR

package require Tcl 8.6
package require math::fourier

namespace eval spectrum {}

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
