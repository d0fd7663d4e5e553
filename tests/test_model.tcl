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

# OTA curves
proc case_path {name} {
    global root
    return [file join $root tests cases model $name]
}

# Third harmonic against the tone in dB, each its bin and two on either side
proc third_harmonic_db {samples tone} {
    set powers [spectrum::bin_powers $samples]
    set signal 0.0
    set harmonic 0.0
    for {set offset -2} {$offset <= 2} {incr offset} {
        set signal [expr {$signal + [lindex $powers [expr {$tone + $offset}]]}]
        set harmonic [expr {$harmonic + [lindex $powers [expr {3 * $tone + $offset}]]}]
    }
    return [expr {10.0 * log10($harmonic / $signal)}]
}

# Write a curve whose incremental gain falls with the output as OTA1's does at
# tt: 125 at zero, 87 at 0.3 V, 38 at 0.5 V and 11 from 0.87 V, linear between
proc write_bent_curve {path} {
    set anchors {0.0 125.0 0.3 87.0 0.5 38.0 0.87 11.0}
    set step 0.01
    set input 0.0
    set half {{0.0 0.0}}
    for {set index 1} {$index <= 150} {incr index} {
        set middle [expr {($index - 0.5) * $step}]
        set gain 11.0
        foreach first {0 2 4} {
            lassign [lrange $anchors $first [expr {$first + 3}]] v0 g0 v1 g1
            if {$middle <= $v1} {
                set gain [expr {$g0 + ($g1 - $g0) * ($middle - $v0) / ($v1 - $v0)}]
                break
            }
        }
        set input [expr {$input + $step / $gain}]
        lappend half [list [expr {$index * $step}] $input]
    }
    set lines {}
    foreach row [lreverse [lrange $half 1 end]] {
        lassign $row output input
        lappend lines [format "%.6f %.9g" [expr {-$output}] [expr {-$input}]]
    }
    foreach row $half {
        lappend lines [format "%.6f %.9g" {*}$row]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

test curve-straight {a straight curve of slope 1/100 gives the bitstream of a gain of 100} -body {
    set options {+samples=16384 +tone=67 +vos1=1e-3 +noise1=2e-4 +seed=3}
    expr {[run {*}$options +curve1=[case_path straight_gain100.txt]] eq [run {*}$options +gain1=100]}
} -result 1

test curve-straight-not-ideal {the same curve differs from the ideal OTA} -body {
    set options {+samples=16384 +tone=67 +vos1=1e-3 +noise1=2e-4 +seed=3}
    expr {[run {*}$options +curve1=[case_path straight_gain100.txt]] eq [run {*}$options]}
} -result 0

test curve-extrapolated {a straight curve of 0.1 V either side is extended along its ends} -body {
    expr {[run +samples=16384 +tone=67 +curve1=[case_path straight_short.txt]] eq [run +samples=16384 +tone=67 +gain1=100]}
} -result 1

test curve-ota2 {the straight curve on OTA2 gives the bitstream of a gain of 100} -body {
    set options {+samples=16384 +tone=67 +vos2=5e-3}
    expr {[run {*}$options +curve2=[case_path straight_gain100.txt]] eq [run {*}$options +gain2=100]}
} -result 1

test curve-bent {the tt bend on both OTAs lowers the SNDR by 1 dB and raises the third harmonic by 3 dB} -body {
    set path [file join $work bent_curve.txt]
    write_bent_curve $path
    set linear [run +samples=16384 +tone=67 +gain1=125 +gain2=125]
    set bent [run +samples=16384 +tone=67 +curve1=$path +curve2=$path]
    set loss [expr {[dict get [spectrum::sndr $linear 32 67] sndr_db] - [dict get [spectrum::sndr $bent 32 67] sndr_db]}]
    set rise [expr {[third_harmonic_db $bent 67] - [third_harmonic_db $linear 67]}]
    puts [format "model: the bend costs %.2f dB of SNDR and raises the third harmonic by %.1f dB" $loss $rise]
    expr {$loss > 1.0 && $rise > 3.0}
} -result 1

test curve-missing {a missing curve stops the model} -body {
    run +samples=64 +curve1=[file join $work no_such_curve.txt]
} -returnCodes error -match glob -result {*cannot read the curve of OTA1*}

test curve-garbled {a garbled curve stops the model} -body {
    run +samples=64 +curve2=[case_path curve_garbled.txt]
} -returnCodes error -match glob -result {*line 3 is not an output and an input*}

test curve-descending {a curve whose output does not ascend stops the model} -body {
    run +samples=64 +curve1=[case_path curve_descending.txt]
} -returnCodes error -match glob -result {*output 0 V does not ascend*}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "model: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
