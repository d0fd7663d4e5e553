# Tests of the spectrum and SNDR measurement

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spectrum.tcl]
set cases [file join $root tests cases spectrum]

# A record of n samples: a unit tone at bin tone plus sines given as bin amplitude pairs
proc record {n tone sines} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set i 0} {$i < $n} {incr i} {
        set value [expr {sin(2.0 * $pi * $tone * $i / $n)}]
        foreach {bin amplitude} $sines {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $i / $n + 0.7)}]
        }
        lappend samples $value
    }
    return $samples
}

proc sndr {sines {tone 37}} {
    format %.3f [dict get [spectrum::sndr [record 4096 $tone $sines] 32 $tone] sndr_db]
}

# known answers
test spur-40 {a spur 40 dB below the tone reads 40 dB} -body {
    sndr {53 0.01}
} -result 40.000

test spur-double {twice the spur reads 6.02 dB less} -body {
    sndr {53 0.02}
} -result 33.979

test spurs-sum {two spurs add their powers} -body {
    sndr {20 0.01 50 0.02}
} -result 33.010

test spurs-swapped {the same spurs in the other order read the same} -body {
    sndr {20 0.02 50 0.01}
} -result 33.010

test tone-low {a tone low in the band} -body {
    sndr {53 0.01} 5
} -result 40.000

# band edges
test edge-inside {a spur whose lobe ends at the band's last bin counts whole} -body {
    sndr {63 0.01}
} -result 40.000

test out-of-band {a spur above the band does not count} -body {
    sndr {53 0.01 70 0.3 1000 0.5}
} -result 40.000

test dc {an offset does not count} -body {
    set samples [lmap value [record 4096 37 {53 0.01}] {expr {$value + 0.3}}]
    format %.3f [dict get [spectrum::sndr $samples 32 37] sndr_db]
} -result 40.000

test edge-bin {the band of 4096 samples at OSR 32 ends at bin 64} -body {
    dict get [spectrum::sndr [record 4096 37 {53 0.01}] 32 37] edge_bin
} -result 64

# bad input
test tone-outside {a tone above the band fails} -body {
    spectrum::sndr [record 4096 37 {}] 32 63
} -returnCodes error -result {tone bin 63 lies outside the band of bins 5 to 62}

test tone-dc {a tone in the DC bins fails} -body {
    spectrum::sndr [record 4096 37 {}] 32 2
} -returnCodes error -result {tone bin 2 lies outside the band of bins 5 to 62}

test clean {a clean tone reads far above any converter} -body {
    expr {[dict get [spectrum::sndr [record 4096 37 {}] 32 37] sndr_db] > 200}
} -result 1

test length {a record that is not a power of 2 fails} -body {
    spectrum::sndr [lrange [record 4096 37 {53 0.01}] 0 4094] 32 37
} -returnCodes error -result {the record holds 4095 samples, not a power of 2 of at least 64}

test read {a record file is read one sample a line} -body {
    spectrum::read_record [file join $cases five.txt]
} -result {1 -1 1 -1 1}

test read-missing {a missing record fails} -body {
    spectrum::read_record [file join $cases absent.txt]
} -returnCodes error -match glob -result {cannot read the record *absent.txt}

test read-garbled {a garbled line fails} -body {
    spectrum::read_record [file join $cases garbled.txt]
} -returnCodes error -match glob -result {line 4 of *garbled.txt is not a number: 0.5.2}

test read-nan {nan fails} -body {
    spectrum::read_record [file join $cases nan.txt]
} -returnCodes error -match glob -result {line 3 of *nan.txt is not a number: nan}

test read-empty {an empty record fails} -body {
    spectrum::read_record [file join $cases empty.txt]
} -returnCodes error -match glob -result {the record *empty.txt holds no samples}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "spectrum: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
