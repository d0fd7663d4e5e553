# Tests of the datasheet curve readers

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts curves.tcl]
set cases [file join $root tests cases curves]

# Rows of a search table from time, trim_en, done and code, at 1.8 V logic levels
proc search_rows {points} {
    set rows {}
    foreach {time enable done code} $points {
        set row [list $time [expr {1.8 * $enable}] [expr {1.8 * $done}]]
        for {set weight 64} {$weight >= 1} {set weight [expr {$weight / 2}]} {
            lappend row [expr {1.8 * (($code / $weight) % 2)}]
        }
        lappend rows $row
    }
    return $rows
}

# table reading
test table-columns {the named columns come back in the order asked} -body {
    lindex [curves::read_table [file join $cases loop_gain.txt] {loop_phase frequency}] 2
} -result {-92.0 100000000.0}

test table-missing {a missing column is an error} -body {
    curves::read_table [file join $cases no_phase.txt] {frequency loop_db loop_phase}
} -returnCodes error -match glob -result {*has no column loop_phase}

test table-short-line {a line with too few fields is an error} -body {
    curves::read_table [file join $cases garbled.txt] {frequency loop_db}
} -returnCodes error -match glob -result {*line 3: expected 3 fields, found 2}

test table-nan {a nan is an error} -body {
    curves::read_table [file join $cases nan.txt] {frequency loop_db}
} -returnCodes error -match glob -result {*line 3: 'nan' is not a number}

test table-absent {a missing file is an error} -body {
    curves::read_table [file join $cases absent.txt] {frequency}
} -returnCodes error -match glob -result {cannot read *}

# loop gain crossing
test crossing-interpolated {UGF and phase are interpolated linearly in frequency} -body {
    lassign [curves::crossing [curves::read_table [file join $cases loop_gain.txt] {frequency loop_db loop_phase}]] ugf margin
    format "%.4g %.3f" $ugf $margin
} -result {1.5e+08 86.000}

test crossing-none {a gain that never falls through 0 dB is an error} -body {
    curves::crossing {{1e6 40 -90} {1e7 20 -90}}
} -returnCodes error -result {the loop gain never falls through 0 dB}

# search steps
test steps-plain {each change of code is a step, from trim_en to done} -body {
    curves::search_steps [search_rows {0 0 0 0  1e-6 1 0 0  1.1e-6 1 0 69  1.9e-6 1 0 34  2.5e-6 1 1 34  2.6e-6 1 1 35}]
} -result {1e-6 2.5e-6 {{0 0} {1.1e-6 69} {1.9e-6 34} {2.6e-6 35}}}

test steps-glitch {a code held for one row between two steps is dropped} -body {
    lindex [curves::search_steps [search_rows {0 1 0 69  1e-6 1 0 69  1.001e-6 1 0 101  1.002e-6 1 0 34  2e-6 1 1 34}]] 2
} -result {{0 69} {1.002e-6 34}}

test steps-no-done {a search whose done never rises is an error} -body {
    curves::search_steps [search_rows {0 0 0 0  1e-6 1 0 69  2e-6 1 0 34}]
} -returnCodes error -result {done never rises after trim_en}

test steps-no-enable {a run whose trim_en never rises is an error} -body {
    curves::search_steps [search_rows {0 0 0 0  1e-6 0 0 0}]
} -returnCodes error -result {trim_en never rises}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "curves: $passed passed, $failed failed"
exit [expr {$failed > 0}]
