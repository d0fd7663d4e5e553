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

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "model figures: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
