# Tests of the trim bench figures

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_figures.tcl]

# figure
test figure-last {the last value under a name counts} -body {
    trimfig::figure "trim_code = 1.000000e+00\nother = 3\ntrim_code = 5.800000e+01\n" trim_code
} -result 58.0

test figure-exact-name {a longer name is not taken for a shorter one} -body {
    trimfig::figure "ota_offset_mv_old = 9\nota_offset_mv = -2.5e-01\n" ota_offset_mv
} -result -0.25

test figure-missing {a missing figure fails} -body {
    trimfig::figure "trim_code = 58\n" done_read
} -returnCodes error -result {the log prints no done_read}

test figure-garbled {a garbled figure fails} -body {
    trimfig::figure "latch_threshold_mv = 1.2.3\n" latch_threshold_mv
} -returnCodes error -result {latch_threshold_mv is not a number: 1.2.3}

test figure-nan {nan fails} -body {
    trimfig::figure "offset = nan\n" offset
} -returnCodes error -result {offset is not a number: nan}

test figure-empty {an empty log fails} -body {
    trimfig::figure "" trim_code
} -returnCodes error -result {the log prints no trim_code}

# code bits
test bits-msb-first {bit 1 carries 64} -body {
    trimfig::code_bits 64
} -result {1 0 0 0 0 0 0}

test bits-lsb {bit 7 carries 1} -body {
    trimfig::code_bits 1
} -result {0 0 0 0 0 0 1}

test bits-mixed {58 is 0111010} -body {
    trimfig::code_bits 58
} -result {0 1 1 1 0 1 0}

test bits-range {128 fails} -body {
    trimfig::code_bits 128
} -returnCodes error -result {trim code 128 is not an integer from 0 to 127}

test code-whole {a printed code must be whole} -body {
    trimfig::code_value 57.5
} -returnCodes error -result {trim code 57.5 is not a whole number}

test code-float {a printed float reads as its code} -body {
    trimfig::code_value 5.800000e+01
} -result 58

# input offset
test offset-latch-only {the latch share is ratio times its threshold} -body {
    format %.4f [trimfig::input_offset 0 10 0.026]
} -result 0.2600

test offset-signs {OTA offset and latch threshold of one sign partly cancel} -body {
    format %.4f [trimfig::input_offset 0.5 10 0.026]
} -result 0.2530

test offset-signs-other-order {opposite signs add} -body {
    format %.4f [trimfig::input_offset 0.5 -10 0.026]
} -result 0.7730

test offset-negative {the magnitude is returned} -body {
    format %.4f [trimfig::input_offset -0.5 10 0.026]
} -result 0.7730

test offset-garbled {a garbled input fails} -body {
    trimfig::input_offset 0.5 abc 0.026
} -returnCodes error -result {latch offset is not a number: abc}

test offset-ratio {a ratio above one fails} -body {
    trimfig::input_offset 0.5 1 2
} -returnCodes error -result {resonator ratio 2 lies outside 0 to 1}

# header
set header "* tt\n.option seed=3 chgtol=1e-13\n.temp 85\n.param vdd=1.71\n.param dvdd=1.71\n"

test header-set {temperature and both supplies are set} -body {
    trimfig::header_at $header 27 1.8
} -result "* tt\n.option seed=3 chgtol=1e-13\n.temp 27\n.param vdd=1.8\n.param dvdd=1.8\n"

test header-missing {a header without dvdd fails} -body {
    trimfig::header_at "* tt\n.temp 85\n.param vdd=1.71\n" 27 1.8
} -returnCodes error -result {the header does not set dvdd exactly once}

test header-twice {a header that sets the temperature twice fails} -body {
    trimfig::header_at "$header.temp 27\n" 27 1.8
} -returnCodes error -result {the header does not set .temp exactly once}

# resonator capacitors
set netlist [read [open [file join $root tests cases sc1_capacitors.spice]]]

test capacitors-sc1 {Cs1 and Cg of the positive side, W before L, continuation joined} -body {
    trimfig::resonator_capacitors $netlist
} -result {{{11.03 11.03} {11.03 11.03}} {{2.4 2.5}}}

test capacitors-other-cell {a capacitor named like Cs1 outside sc1 is not taken} -body {
    llength [lindex [trimfig::resonator_capacitors $netlist] 0]
} -result 2

test capacitors-no-sc1 {a netlist without sc1 fails} -body {
    trimfig::resonator_capacitors [string map {"subckt sc1" "subckt sc9"} $netlist]
} -returnCodes error -result {the netlist has no subcircuit sc1}

test capacitors-no-cg {sc1 without Cg fails} -body {
    trimfig::resonator_capacitors [regsub -all {(?n)^Xcg.*$} $netlist ""]
} -returnCodes error -result {sc1 holds no Cs1 or no Cg capacitor on its positive side}

test capacitors-garbled {a capacitor without L fails} -body {
    trimfig::resonator_capacitors [string map {"W=2.4 L=2.5" "W=2.4"} $netlist]
} -returnCodes error -match glob -result {a capacitor of sc1 has no W or L: Xcgp *}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "trim_figures: $passed passed, $failed failed"
exit [expr {$failed > 0}]
