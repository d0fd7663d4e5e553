# Tests of the truncation tolerance comparison

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trtol.tcl]
set cases [file join $root tests cases trtol]

proc case {name} {
    global cases
    set channel [open [file join $cases $name.log] r]
    set text [read $channel]
    close $channel
    return $text
}

proc pick {result keys} {
    set picked {}
    foreach key $keys {
        set value [dict get $result $key]
        if {[string is double -strict $value] && ![string is integer -strict $value]} {
            set value [format %.4f $value]
        }
        lappend picked $key $value
    }
    return $picked
}

# strobe outputs
test strobes-read {seven outputs in strobe order} -body {
    trtol::strobe_outputs [case code58]
} -result {-2.0 400.0 -300.0 90.0 -50.0 40.0 6.0}

test strobes-missing {a missing strobe fails} -body {
    trtol::strobe_outputs [case missing_strobe]
} -returnCodes error -result {the log prints no strobe4_vod_mv}

test strobes-garbled {a garbled strobe fails} -body {
    trtol::strobe_outputs [case garbled_strobe]
} -returnCodes error -result {strobe3_vod_mv is not a number: -3.0.0e+02}

# first differing step
test parted-first {codes 58 and 69 part at the first step} -body {
    trtol::first_difference 58 69
} -result 1

test parted-last {codes 64 and 65 part at the seventh step} -body {
    trtol::first_difference 64 65
} -result 7

test parted-none {equal codes do not part} -body {
    trtol::first_difference 77 77
} -result 0

# searches that end on one code
test same-late-worst {the larger difference at strobe 5 is the worst} -body {
    pick [trtol::compare_search [case code58] [case code58_shifted] 100] {parted worst_mv worst_strobe residual_mv met}
} -result {parted 0 worst_mv 0.0400 worst_strobe 5 residual_mv 0.0000 met 1}

test same-early-worst {the larger difference at strobe 2 is the worst} -body {
    pick [trtol::compare_search [case code58] [case code58_early] 100] {worst_mv worst_strobe}
} -result {worst_mv 0.0400 worst_strobe 2}

test same-either-order {the logs swapped give the same worst} -body {
    pick [trtol::compare_search [case code58_shifted] [case code58] 100] {worst_mv worst_strobe met}
} -result {worst_mv 0.0400 worst_strobe 5 met 1}

test same-half-gain {half the gain doubles the difference past the limit} -body {
    pick [trtol::compare_search [case code58] [case code58_shifted] 50] {worst_mv met}
} -result {worst_mv 0.0800 met 0}

# searches that end on other codes
test parted-near-zero {codes part on a residual near zero} -body {
    pick [trtol::compare_search [case code58] [case code69] 125] {code other_code parted worst_mv worst_strobe residual_mv met}
} -result {code 58 other_code 69 parted 1 worst_mv 0.0400 worst_strobe 1 residual_mv 0.0240 met 1}

test parted-far {codes part on a residual far from zero} -body {
    pick [trtol::compare_search [case code69_far] [case code58] 125] {parted worst_mv residual_mv met}
} -result {parted 1 worst_mv 0.0800 residual_mv 0.0640 met 0}

test gain-zero {a gain of zero fails} -body {
    trtol::compare_search [case code58] [case code58] 0
} -returnCodes error -result {the open-loop gain 0 is not a number above 1}

test gain-garbled {a garbled gain fails} -body {
    trtol::compare_search [case code58] [case code58] abc
} -returnCodes error -result {the open-loop gain abc is not a number above 1}

# figures against a tenth of their margin
test figure-min-met {a phase margin 1 deg off a 26 deg margin is met} -body {
    pick [trtol::compare_figure 85.0 86.0 min 60] {difference margin met}
} -result {difference 1.0000 margin 26.0000 met 1}

test figure-max-unmet {a DC error 0.1 off a 0.8 margin is not met} -body {
    pick [trtol::compare_figure 0.3 0.2 max 1] {difference margin met}
} -result {difference 0.1000 margin 0.8000 met 0}

test figure-max-swapped {the reference sets the margin} -body {
    pick [trtol::compare_figure 0.2 0.3 max 1] {difference margin met}
} -result {difference 0.1000 margin 0.7000 met 0}

test figure-reference-unmet {a reference beyond its limit fails} -body {
    trtol::compare_figure 1.1 1.2 max 1
} -returnCodes error -result {the reference 1.2 does not meet the max 1}

test figure-bound {an unknown bound fails} -body {
    trtol::compare_figure 1 1 mid 2
} -returnCodes error -result {the bound mid is neither min nor max}

test figure-garbled {a garbled value fails} -body {
    trtol::compare_figure 1.2.3 1 max 2
} -returnCodes error -result {the value 1.2.3 is not a number}

# limits of named rows
set limits [read [set channel [open [file join $cases limits.toml] r]]]
close $channel

test limit-min {a min row} -body {
    trtol::row_limit $limits ota1_pm
} -result {min 60}

test limit-max {a max row} -body {
    trtol::row_limit $limits startup
} -result {max 5}

test limit-missing {a row not in the file fails} -body {
    trtol::row_limit $limits supply_current
} -returnCodes error -result {the limits name row supply_current 0 times, not once}

test limit-twice {a row named twice fails} -body {
    trtol::row_limit $limits twice
} -returnCodes error -result {the limits name row twice 2 times, not once}

test limit-garbled {a garbled limit fails} -body {
    trtol::row_limit $limits garbled
} -returnCodes error -result {row garbled: max 1.2.3 is not a number}

test limit-none {a row without a bound fails} -body {
    trtol::row_limit $limits unbounded
} -returnCodes error -result {row unbounded has 0 bounds, not one}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "trtol: $passed passed, $failed failed"
exit [expr {$failed > 0}]
