# Model parameters from transistor runs

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] dc_error.tcl]

namespace eval modelfig {
    variable boltzmann 1.380649e-23
    # Take the core pair's channel noise factor as 1, above the long-channel 2/3,
    # so that short-channel excess noise is covered and the estimate errs high.
    variable gamma 1.0
}

proc modelfig::fail {message} {
    return -code error $message
}

# Return the capacitors of one subcircuit, grouped by instance name, each
# group as a list of {W L} pairs. groups is a dict of name and pattern.
proc modelfig::capacitor_groups {lines groups} {
    set result [dict create]
    dict for {name pattern} $groups {
        dict set result $name {}
    }
    foreach line $lines {
        if {![regexp -nocase {^(x\S+)\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $line -> instance params]} {
            continue
        }
        dict for {name pattern} $groups {
            if {![regexp -nocase $pattern $instance]} {
                continue
            }
            if {![regexp -nocase {\mW\s*=\s*([0-9.eE+-]+)} $params -> width] ||
                ![regexp -nocase {\mL\s*=\s*([0-9.eE+-]+)} $params -> length]} {
                fail "capacitor $instance has no W or L"
            }
            dict lappend result $name [list $width $length]
        }
    }
    dict for {name sizes} $result {
        if {[llength $sizes] == 0} {
            fail "no capacitor matches group $name"
        }
    }
    return $result
}

# Write an AC deck that prints each group's capacitance in F as cap_<name>
proc modelfig::capacitance_deck {groups} {
    set body "Abetrim model capacitors\n"
    set index 0
    dict for {name sizes} $groups {
        foreach size $sizes {
            lassign $size width length
            append body "xc[incr index] top_$name 0 sky130_fd_pr__cap_mim_m3_1 W=$width L=$length MF=1\n"
        }
        append body "v$name top_$name 0 dc 0 ac 1\n"
    }
    append body ".control\nset num_threads=1\nac lin 1 1meg 1meg\n"
    dict for {name sizes} $groups {
        append body "let cap_$name = -imag(i(v$name)) / (2 * pi * 1e6)\nprint cap_$name\n"
    }
    append body ".endc\n.end\n"
    return $body
}

# OTA gain from the loop gain at low frequency in the integrating phase,
# with the integrating capacitor as feedback and the others at the input
proc modelfig::ota_gain {loop_db integrating others} {
    if {$integrating <= 0 || $others < 0} {
        fail "capacitors must be positive"
    }
    return [expr {pow(10.0, $loop_db / 20.0) * ($integrating + $others) / $integrating}]
}

# Closed-loop time constant from the loop's unity-gain frequency
proc modelfig::time_constant {ugf} {
    if {$ugf <= 0} {
        fail "unity-gain frequency $ugf is not positive"
    }
    return [expr {1.0 / (2.0 * acos(-1.0) * $ugf)}]
}

# Input-referred differential noise per clock, V rms. The sampling phase
# leaves kT/C on both sampling capacitors. In the integrating phase the
# charge left on Ci is (Cs + Cg) times the OTA's input noise, and the
# output carries that noise times (Cs + Cg + Ci)/Ci, so the output noise
# from .noise (V rms) is taken back by Ci (Cs + Cg) / ((Cs + Cg + Ci) Cs).
proc modelfig::input_noise {sampling integrating resonator output_rms temp} {
    variable boltzmann
    if {$sampling <= 0 || $integrating <= 0 || $resonator < 0 || $output_rms < 0} {
        fail "noise inputs must be positive"
    }
    set kelvin [expr {$temp + 273.15}]
    set ktc [expr {2.0 * $boltzmann * $kelvin / $sampling}]
    set input [expr {$sampling + $resonator}]
    set referral [expr {$integrating * $input / (($input + $integrating) * $sampling)}]
    return [expr {sqrt($ktc + pow($output_rms * $referral, 2))}]
}

proc modelfig::positive_numbers {args} {
    foreach {name value} $args {
        if {![string is double -strict $value] || $value <= 0} {
            fail "$name must be a positive number: $value"
        }
    }
}

# Input-referred noise of the StrongARM core at its own inputs, V rms. Each
# input device's channel noise is integrated on its output node over the
# window before regeneration, so the charge error against the signal charge
# gives 4 k T gamma over the integral of gm (F) across the window.
proc modelfig::core_noise {gm_integral temp} {
    variable boltzmann
    variable gamma
    positive_numbers "gm integral" $gm_integral
    if {![string is double -strict $temp] || $temp <= -273.15} {
        fail "temperature is not a number above absolute zero: $temp"
    }
    return [expr {sqrt(4.0 * $boltzmann * ($temp + 273.15) * $gamma / $gm_integral)}]
}

# Latch noise at its inputs per decision, V rms: the preamplifier's output
# noise and the core's own noise both sit at the core inputs, so both are
# taken back by the preamplifier gain.
proc modelfig::latch_noise {output_rms core_rms gain} {
    positive_numbers "preamplifier output noise" $output_rms "preamplifier gain" $gain
    if {![string is double -strict $core_rms] || $core_rms < 0} {
        fail "core noise must be a number of at least zero: $core_rms"
    }
    return [expr {hypot($output_rms, $core_rms) / $gain}]
}

# Write model parameters as plusargs, one per line. The curves (curve1,
# curve2) are file paths and must exist; every other parameter is a number.
proc modelfig::plusargs {parameters} {
    set args {}
    dict for {name value} $parameters {
        if {$name in {curve1 curve2}} {
            if {![file isfile $value]} {
                fail "curve $name is not a file: $value"
            }
            lappend args "+$name=$value"
            continue
        }
        if {![string is double -strict $value]} {
            fail "parameter $name is not a number: $value"
        }
        lappend args "+$name=[format %.9g $value]"
    }
    return $args
}

# Static transfer of an OTA from rows of sweep value, differential output
# and differential input, in any order. The rows are put in sweep order, with
# the output rising, and cut to the run around zero output over which output
# and input both rise, so that a tail where the output folds back is dropped.
# Returns rows of output and input, with the input at zero output (the
# offset) subtracted.
proc modelfig::transfer_curve {rows} {
    foreach row $rows {
        if {[llength $row] != 3} {
            fail "a transfer row must hold a sweep value, an output and an input: $row"
        }
        foreach value $row {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                fail "a transfer row holds no number: $row"
            }
        }
    }
    if {[llength $rows] < 2} {
        fail "a transfer needs two rows at least"
    }
    set rows [lsort -real -index 0 $rows]
    if {[lindex $rows end 1] < [lindex $rows 0 1]} {
        set rows [lreverse $rows]
    }

    # Find the segment through zero output
    set below -1
    for {set index 0} {$index < [llength $rows] - 1} {incr index} {
        if {[lindex $rows $index 1] <= 0.0 && [lindex $rows $index+1 1] > 0.0} {
            set below $index
            break
        }
    }
    if {$below < 0} {
        fail "the sweep does not cross zero output"
    }
    lassign [lindex $rows $below] -> out0 in0
    lassign [lindex $rows $below+1] -> out1 in1
    if {$in1 <= $in0} {
        fail "the input does not rise with the output at zero output"
    }
    set offset [expr {$in0 - $out0 * ($in1 - $in0) / ($out1 - $out0)}]

    # Walk out from zero while output and input both rise
    set last [expr {$below + 1}]
    while {$last + 1 < [llength $rows]} {
        lassign [lindex $rows $last] -> out in
        lassign [lindex $rows $last+1] -> nextOut nextIn
        if {$nextOut <= $out || $nextIn <= $in} {
            break
        }
        incr last
    }
    set first $below
    while {$first > 0} {
        lassign [lindex $rows $first] -> out in
        lassign [lindex $rows $first-1] -> nextOut nextIn
        if {$nextOut >= $out || $nextIn >= $in} {
            break
        }
        incr first -1
    }

    set curve {}
    foreach row [lrange $rows $first $last] {
        lassign $row -> out in
        lappend curve [list $out [expr {$in - $offset}]]
    }
    return $curve
}

# Read a curve deck's wrdata table as a transfer curve. Its first column is
# the sweep, named after the swept source's kind (i-sweep, v-sweep), then
# come vout and vin.
proc modelfig::read_transfer {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set scale [lindex [regexp -all -inline {\S+} [gets $channel]] 0]
    close $channel
    if {![string match {[iv]-sweep} $scale]} {
        fail "$path does not begin with a sweep column"
    }
    return [transfer_curve [dcerror::read_table $path [list $scale vout vin]]]
}

# Incremental gain of a curve at an output voltage, from the segment that holds it
proc modelfig::curve_gain {curve output} {
    for {set index 0} {$index < [llength $curve] - 1} {incr index} {
        lassign [lindex $curve $index] out0 in0
        lassign [lindex $curve $index+1] out1 in1
        if {$output >= $out0 && $output <= $out1} {
            return [expr {($out1 - $out0) / ($in1 - $in0)}]
        }
    }
    fail "output $output V lies outside the curve"
}

# Lower of the incremental gains at +level and -level
proc modelfig::worst_gain {curve level} {
    return [expr {min([curve_gain $curve $level], [curve_gain $curve [expr {-$level}]])}]
}

# Write a curve as lines of output and input voltage, which the model reads
proc modelfig::write_curve {path curve} {
    set lines {}
    foreach row $curve {
        lappend lines [format "%.9g %.9g" {*}$row]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
