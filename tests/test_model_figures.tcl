# Tests of the model parameter figures

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_figures.tcl]
source [file join $root scripts model_figures.tcl]

proc case_lines {name subckt} {
    global root
    set channel [open [file join $root tests cases $name] r]
    set text [read $channel]
    close $channel
    return [trimfig::subckt_lines $text $subckt]
}

set sc1Groups {cs1 {^xcsp\d*$} ci1 {^xcip\d*$} cg {^xcgp$}}

# capacitor_groups
test capacitors-grouped {each group holds its positive-side units, continuation lines joined} -body {
    set groups [modelfig::capacitor_groups [case_lines sc1_capacitors.spice sc1] $sc1Groups]
    list [llength [dict get $groups cs1]] [llength [dict get $groups ci1]] [dict get $groups cg]
} -result {2 1 {{2.4 2.5}}}

test capacitors-other-cell {a capacitor of another subcircuit is not taken} -body {
    set groups [modelfig::capacitor_groups [case_lines sc1_capacitors.spice sc1] $sc1Groups]
    lsearch -exact [dict get $groups cs1] {30 30}
} -result -1

test capacitors-missing-group {a group that matches nothing fails} -body {
    modelfig::capacitor_groups [case_lines sc1_capacitors.spice sc1] {cd2 {^xcdp$}}
} -returnCodes error -result {no capacitor matches group cd2}

test capacitors-no-size {a capacitor without W fails} -body {
    modelfig::capacitor_groups {{Xcsp1 a b sky130_fd_pr__cap_mim_m3_1 L=3}} {cs1 {^xcsp\d*$}}
} -returnCodes error -result {capacitor Xcsp1 has no W or L}

test capacitance-deck {the deck prints one capacitance a group} -body {
    set deck [modelfig::capacitance_deck {cs1 {{11 11} {11 11}} cg {{2.4 2.4}}}]
    list [regexp -all {cap_mim_m3_1} $deck] [regexp -all {print cap_} $deck]
} -result {3 2}

# ota_gain
test gain-known {60 dB of loop gain with Ci 2 pF and 0.5 pF at the input is a gain of 1250} -body {
    format %.1f [modelfig::ota_gain 60 2e-12 0.5e-12]
} -result 1250.0

test gain-order {swapped capacitors give another gain} -body {
    format %.1f [modelfig::ota_gain 60 0.5e-12 2e-12]
} -result 5000.0

test gain-bad {a zero integrating capacitor fails} -body {
    modelfig::ota_gain 60 0 1e-12
} -returnCodes error -result {capacitors must be positive}

# time_constant
test tau-known {100 MHz is 1.5915 ns} -body {
    format %.4e [modelfig::time_constant 100e6]
} -result 1.5915e-09

test tau-bad {a missing crossover fails} -body {
    modelfig::time_constant 0
} -returnCodes error -result {unity-gain frequency 0 is not positive}

# input_noise
test noise-ktc {0.5 pF at 27 C with no OTA noise is 128.7 uV} -body {
    format %.1f [expr {1e6 * [modelfig::input_noise 0.5e-12 2e-12 0 0 27]}]
} -result 128.7

test noise-ota {100 uV at the output, Cs 0.5 pF, Ci 2 pF, no Cg, is taken back by 0.8} -body {
    format %.1f [expr {1e6 * [modelfig::input_noise 0.5e-12 2e-12 0 100e-6 27]}]
} -result 151.6

test noise-order {swapped capacitors take the output noise back by 0.2} -body {
    format %.2f [expr {1e6 * [modelfig::input_noise 2e-12 0.5e-12 0 100e-6 27]}]
} -result 67.41

test noise-resonator {Cg adds to the charge left on Ci} -body {
    format %.1f [expr {1e6 * [modelfig::input_noise 0.5e-12 2e-12 0.5e-12 1e-3 27]}]
} -result 1339.5

test noise-bad {a negative output noise fails} -body {
    modelfig::input_noise 0.5e-12 2e-12 0 -1 27
} -returnCodes error -result {noise inputs must be positive}

# core_noise
test core-known {1 mS over 1 ns at 27 C is 128.7 uV} -body {
    format %.1f [expr {1e6 * [modelfig::core_noise 1e-12 27]}]
} -result 128.7

test core-doubled {twice the gm integral takes the noise down by the square root of 2} -body {
    format %.1f [expr {1e6 * [modelfig::core_noise 2e-12 27]}]
} -result 91.0

test core-hot {the same integral at 85 C is 140.6 uV} -body {
    format %.1f [expr {1e6 * [modelfig::core_noise 1e-12 85]}]
} -result 140.6

test core-zero {a window without gm fails} -body {
    modelfig::core_noise 0 27
} -returnCodes error -result {gm integral must be a positive number: 0}

test core-garbled {a gm integral that is no number fails} -body {
    modelfig::core_noise 4e-13x 27
} -returnCodes error -result {gm integral must be a positive number: 4e-13x}

# latch_noise
test latch-known {3 mV of output noise and 4 mV of core noise over a gain of 10 is 500 uV} -body {
    format %.1f [expr {1e6 * [modelfig::latch_noise 3e-3 4e-3 10]}]
} -result 500.0

test latch-preamp-only {1 mV of output noise over a gain of 10.5 is 95.2 uV} -body {
    format %.1f [expr {1e6 * [modelfig::latch_noise 1e-3 0 10.5]}]
} -result 95.2

test latch-order {output and core noise add alike in either order} -body {
    expr {[modelfig::latch_noise 4e-3 3e-3 10] == [modelfig::latch_noise 3e-3 4e-3 10]}
} -result 1

test latch-no-gain {a zero gain fails} -body {
    modelfig::latch_noise 1e-3 0 0
} -returnCodes error -result {preamplifier gain must be a positive number: 0}

test latch-missing {a missing output noise fails} -body {
    modelfig::latch_noise {} 0 10
} -returnCodes error -result {preamplifier output noise must be a positive number: }

test latch-negative-core {a negative core noise fails} -body {
    modelfig::latch_noise 1e-3 -1e-4 10
} -returnCodes error -result {core noise must be a number of at least zero: -1e-4}

# plusargs
test plusargs-written {each parameter becomes one plusarg} -body {
    modelfig::plusargs {cs1 5e-13 gain1 1250}
} -result {+cs1=5e-13 +gain1=1250}

test plusargs-garbled {a parameter that is no number fails} -body {
    modelfig::plusargs {cs1 5e-13 tau1 {}}
} -returnCodes error -result {parameter tau1 is not a number: }

test plusargs-curve {a curve is passed as its path} -body {
    set path [file join $root tests cases model straight_gain100.txt]
    expr {[modelfig::plusargs [list gain1 1250 curve1 $path]] eq [list +gain1=1250 +curve1=$path]}
} -result 1

test plusargs-curve-missing {a curve that is no file fails} -body {
    modelfig::plusargs {gain1 1250 curve2 /nonexistent/ota2_curve.txt}
} -returnCodes error -result {curve curve2 is not a file: /nonexistent/ota2_curve.txt}

# transfer_curve and read_transfer
proc case_path {name} {
    global root
    return [file join $root tests cases model $name]
}

# The case holds a gain of 100 within 0.2 V, 50 above and 25 below, an offset
# of 2 mV, and a tail at each end that the sweep must drop
set knownCurve {{-0.6 -0.018} {-0.5 -0.014} {-0.4 -0.01} {-0.3 -0.006} {-0.2 -0.002} {-0.1 -0.001}
    {0.0 0.0} {0.1 0.001} {0.2 0.002} {0.3 0.004} {0.4 0.006} {0.5 0.008} {0.6 0.01}}

proc same_curve {curve expected} {
    if {[llength $curve] != [llength $expected]} {
        return "[llength $curve] points, not [llength $expected]"
    }
    foreach row $curve want $expected {
        foreach value $row target $want {
            if {abs($value - $target) > 1e-12} {
                return "row $row, not $want"
            }
        }
    }
    return same
}

test transfer-descending {a descending sweep is put in order, its offset taken out and its tails dropped} -body {
    same_curve [modelfig::read_transfer [case_path transfer_descending.txt]] $knownCurve
} -result same

test transfer-unsorted {rows in any order give the same curve} -body {
    set rows {}
    foreach row $knownCurve {
        lassign $row out in
        lappend rows [list $out $out [expr {$in + 0.002}]]
    }
    set shuffled [concat [lrange $rows 7 end] [lreverse [lrange $rows 0 6]]]
    same_curve [modelfig::transfer_curve $shuffled] $knownCurve
} -result same

test transfer-offset-between {an offset of 1 mV between two points is interpolated} -body {
    set curve [modelfig::transfer_curve {{-1 -0.15 -0.0005} {0 0.05 0.0015} {1 0.25 0.0035}}]
    format "%.6f %.6f" [lindex $curve 0 1] [lindex $curve 1 1]
} -result {-0.001500 0.000500}

test transfer-inverted {a sweep whose output falls is turned round} -body {
    set rows {}
    foreach row $knownCurve {
        lassign $row out in
        lappend rows [list [expr {-$out}] $out [expr {$in + 0.002}]]
    }
    same_curve [modelfig::transfer_curve $rows] $knownCurve
} -result same

test transfer-no-crossing {a sweep that never reaches zero output fails} -body {
    modelfig::transfer_curve {{0 0.1 0.001} {1 0.2 0.002}}
} -returnCodes error -result {the sweep does not cross zero output}

test transfer-falling-input {an input that falls with the output at zero fails} -body {
    modelfig::transfer_curve {{0 -0.1 0.001} {1 0.1 -0.001}}
} -returnCodes error -result {the input does not rise with the output at zero output}

test transfer-short-row {a row without its input fails} -body {
    modelfig::transfer_curve {{0 -0.1 0.001} {1 0.1}}
} -returnCodes error -result {a transfer row must hold a sweep value, an output and an input: 1 0.1}

test transfer-garbled {a garbled table fails} -body {
    modelfig::read_transfer [case_path transfer_garbled.txt]
} -returnCodes error -match glob -result {*line 5: '3.00000000#0e-03' is not a number}

test transfer-missing {a missing table fails} -body {
    modelfig::read_transfer [case_path no_such_transfer.txt]
} -returnCodes error -match glob -result {cannot read *no_such_transfer.txt}

test transfer-no-sweep {a table without its sweep column fails} -body {
    modelfig::read_transfer [case_path straight_gain100.txt]
} -returnCodes error -match glob -result {*straight_gain100.txt does not begin with a sweep column}

test transfer-no-input {a table without the input column fails} -body {
    modelfig::read_transfer [case_path transfer_no_input.txt]
} -returnCodes error -match glob -result {*has no column vin}

# curve_gain and worst_gain
test gain-zero {the gain at zero output is 100} -body {
    format %.3f [modelfig::curve_gain $knownCurve 0.0]
} -result 100.000

test gain-sides {the gains at +0.25 and -0.25 V are 50 and 25} -body {
    list [format %.3f [modelfig::curve_gain $knownCurve 0.25]] [format %.3f [modelfig::curve_gain $knownCurve -0.25]]
} -result {50.000 25.000}

test gain-worst-negative {the worst gain at 0.5 V comes from the negative side} -body {
    format %.3f [modelfig::worst_gain $knownCurve 0.5]
} -result 25.000

test gain-worst-positive {the worst gain comes from the positive side once the curve is mirrored} -body {
    set mirrored {}
    foreach row [lreverse $knownCurve] {
        lassign $row out in
        lappend mirrored [list [expr {-$out}] [expr {-$in}]]
    }
    list [format %.3f [modelfig::curve_gain $mirrored 0.5]] [format %.3f [modelfig::worst_gain $mirrored 0.5]]
} -result {25.000 25.000}

test gain-outside {an output beyond the curve fails} -body {
    modelfig::worst_gain $knownCurve 0.8
} -returnCodes error -result {output 0.8 V lies outside the curve}

# write_curve
test curve-written {a curve is written as one output and input a line} -body {
    set path [makeFile {} written_curve.txt]
    modelfig::write_curve $path {{-0.5 -0.0125} {0.0 0.0} {0.5 0.01}}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text
} -result "-0.5 -0.0125\n0 0\n0.5 0.01\n"

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "model figures: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
