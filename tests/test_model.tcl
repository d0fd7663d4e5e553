# Tests of the real-number model with ideal parameters

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spectrum.tcl]
set work [makeDirectory model-out]

# Compile the model and its testbench once
puts "model: compiling"
set image [file join $work model.vvp]
exec iverilog -g2012 -o $image [file join $root model abetrim.sv] [file join $root model abetrim_model_tb.sv]

# Run the model and return its bitstream
proc run {args} {
    global image work
    set out [file join $work bitstream.txt]
    file delete $out
    exec vvp -n $image +out=$out {*}$args
    return [spectrum::read_record $out]
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# The loop without any error term gives the quantization SNDR of the architecture's budget (58.5 dB)
test ideal-sndr {an ideal loop at -6 dBFS reads the budget's quantization SNDR} -body {
    set sndr [dict get [spectrum::sndr [run +samples=16384 +tone=67] 32 67] sndr_db]
    expr {$sndr > 57.5 && $sndr < 59.5}
} -result 1

test dc-positive {+0.25 FS averages to 0.25 within the resonator's error} -body {
    set average [mean [run +samples=4096 +amplitude=0 +dc=0.25]]
    expr {abs($average - 0.25) < 0.004}
} -result 1

test dc-negative {-0.25 FS averages to -0.25 within the resonator's error} -body {
    set average [mean [run +samples=4096 +amplitude=0 +dc=-0.25]]
    expr {abs($average + 0.25) < 0.004}
} -result 1

test offset {an OTA1 offset of 18 mV moves the average by 18 mV times 1 + Cg/Cs1 over vref} -body {
    set shift [expr {[mean [run +samples=4096 +amplitude=0 +vos1=18e-3]] - [mean [run +samples=4096 +amplitude=0]]}]
    expr {$shift > 0.008 && $shift < 0.0125}
} -result 1

test clipping {an integrator swing far below the signal's lowers the SNDR} -body {
    set sndr [dict get [spectrum::sndr [run +samples=16384 +tone=67 +swing1=0.5 +swing2=0.5] 32 67] sndr_db]
    expr {$sndr < 50}
} -result 1

test latch-noise {a latch noise of 0.3 V rms a decision lowers the SNDR below 50 dB} -body {
    set sndr [dict get [spectrum::sndr [run +samples=16384 +tone=67 +noise_latch=0.3] 32 67] sndr_db]
    expr {$sndr < 50}
} -result 1

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "model: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
