# Tests of the bitstream DC error

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts dc_error.tcl]
set workdir [makeDirectory dc_error_work]

# Write a clocked table: one list of bits and one input for each window
proc write_table {name windows {options {}}} {
    global workdir
    set vdd 1.8
    set period 50e-9
    set glitch [expr {[dict exists $options glitch] ? [dict get $options glitch] : 1}]
    set lines [list "time v(clk) v(bs) v(inp) v(inn) v(vdd) v(rec)"]
    set clock 0
    set previous 0
    foreach window $windows {
        lassign $window bits input
        set inp [expr {0.9 + $input * $vdd / 2.0}]
        set inn [expr {0.9 - $input * $vdd / 2.0}]
        # mark the whole window, then two idle clocks
        foreach bit [concat $bits {idle idle}] {
            set record [expr {$bit eq "idle" ? 0 : $vdd}]
            set level [expr {$bit eq "idle" ? $previous : ($bit > 0 ? $vdd : 0.0)}]
            set start [expr {$clock * $period}]
            # a wrong bit sits on the rising edge, so a swapped edge reads garbage
            set edge [expr {$glitch ? $vdd - $level : $previous}]
            lappend lines "$start $vdd $edge $inp $inn $vdd $record"
            lappend lines "[expr {$start + 0.25 * $period}] $vdd $level $inp $inn $vdd $record"
            lappend lines "[expr {$start + 0.5 * $period + 1e-9}] 0.0 $level $inp $inn $vdd $record"
            lappend lines "[expr {$start + 0.75 * $period}] 0.0 $level $inp $inn $vdd $record"
            set previous $level
            incr clock
        }
    }
    set path [file join $workdir $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Repeat a pattern of +1/-1 to a length
proc pattern {bits length} {
    set result {}
    while {[llength $result] < $length} {
        lappend result {*}$bits
    }
    return [lrange $result 0 [expr {$length - 1}]]
}

proc figure {figures name} {
    return [dict get $figures $name]
}

# Known answers
test known-negative {a quarter-scale negative bitstream reads -0.25} -body {
    set bits [pattern {-1 -1 1 -1 -1 1 -1 1} 288]
    set path [write_table negative.txt [list [list $bits -0.25]]]
    set figures [dcerror::measure $path 32 256]
    list [format %.3f [figure $figures window1_average_fs]] [expr {[figure $figures dc_error_pct] < 0.2}]
} -result {-0.250 1}

test known-error {a bitstream at -0.20 for an input of -0.25 is 5 % FS off} -body {
    set bits [pattern {-1 -1 -1 1 -1 1 -1 1 -1 1} 288]
    set path [write_table offset.txt [list [list $bits -0.25]]]
    set figures [dcerror::measure $path 32 256]
    format %.2f [figure $figures dc_error_pct]
} -result {5.00}

test sign {a positive input with a positive bitstream has no error, the opposite sign has 50 % FS} -body {
    set bits [pattern {1 1 -1 1 1 -1 1 -1} 288]
    set good [write_table positive.txt [list [list $bits 0.25]]]
    set bad [write_table swapped.txt [list [list $bits -0.25]]]
    list [expr {[figure [dcerror::measure $good 32 256] dc_error_pct] < 0.2}] \
        [format %.1f [figure [dcerror::measure $bad 32 256] dc_error_pct]]
} -result {1 50.0}

test factor-of-two {a half-scale input against a quarter-scale bitstream is 25 % FS off} -body {
    set bits [pattern {1 1 -1 1 1 -1 1 -1} 288]
    set path [write_table double.txt [list [list $bits 0.5]]]
    format %.1f [figure [dcerror::measure $path 32 256] dc_error_pct]
} -result {25.0}

test falling-edge {bits are read on the falling edge, not the rising one} -body {
    set bits [pattern {1 1 -1 1 1 -1 1 -1} 288]
    set path [write_table edge.txt [list [list $bits 0.25]] {glitch 1}]
    expr {[figure [dcerror::measure $path 32 256] dc_error_pct] < 0.2}
} -result 1

test settle-skipped {the settling clocks are left out of the average} -body {
    set bits [concat [lrepeat 32 1] [pattern {-1 -1 1 -1 -1 1 -1 1} 256]]
    set path [write_table settle.txt [list [list $bits -0.25]]]
    expr {[figure [dcerror::measure $path 32 256] dc_error_pct] < 0.2}
} -result 1

test triangle {the triangular weight favours the middle of the record (a flat mean gives 0)} -body {
    set values [concat [lrepeat 64 1] [lrepeat 128 -1] [lrepeat 64 1]]
    format %.4f [dcerror::triangular_average $values]
} -result {-0.4961}

# Worst of two windows, in both orders
test worst-first {the larger error wins when it comes first} -body {
    set large [pattern {-1 -1 -1 1 -1 1 -1 1 -1 1} 288]
    set small [pattern {1 1 -1 1 1 -1 1 -1} 288]
    set path [write_table worst1.txt [list [list $large -0.25] [list $small 0.25]]]
    format %.2f [figure [dcerror::measure $path 32 256] dc_error_pct]
} -result {5.00}

test worst-last {the larger error wins when it comes last} -body {
    set large [pattern {-1 -1 -1 1 -1 1 -1 1 -1 1} 288]
    set small [pattern {1 1 -1 1 1 -1 1 -1} 288]
    set path [write_table worst2.txt [list [list $small 0.25] [list $large -0.25]]]
    format %.2f [figure [dcerror::measure $path 32 256] dc_error_pct]
} -result {5.00}

# Inputs that must fail
test missing-file {a missing table fails} -body {
    dcerror::measure [file join $workdir absent.txt] 32 256
} -returnCodes error -match glob -result {cannot read*}

test garbled-line {a garbled number fails} -body {
    set path [write_table garbled.txt [list [list [pattern {1 -1} 288] 0.0]]]
    set channel [open $path a]
    puts $channel "1e-3 1.8 x.y 0.9 0.9 1.8 1.8"
    close $channel
    dcerror::measure $path 32 256
} -returnCodes error -match glob -result {*is not a number}

test short-line {a cut-off line fails} -body {
    set path [write_table cut.txt [list [list [pattern {1 -1} 288] 0.0]]]
    set channel [open $path a]
    puts $channel "1e-3 1.8"
    close $channel
    dcerror::measure $path 32 256
} -returnCodes error -match glob -result {*expected 7 fields*}

test missing-column {a table without the record marker fails} -body {
    set path [file join $workdir nocolumn.txt]
    set channel [open $path w]
    puts $channel "time v(clk) v(bs) v(inp) v(inn) v(vdd)\n0 0 0 0 0 1.8"
    close $channel
    dcerror::measure $path 32 256
} -returnCodes error -match glob -result {*no column v(rec)}

test short-window {a window shorter than settle plus record fails} -body {
    set path [write_table shortwin.txt [list [list [pattern {1 -1} 200] 0.0]]]
    dcerror::measure $path 32 256
} -returnCodes error -match glob -result {*fewer than 32 + 256}

test no-window {a table with no marked window fails} -body {
    set path [file join $workdir nowindow.txt]
    set channel [open $path w]
    puts $channel "time v(clk) v(bs) v(inp) v(inn) v(vdd) v(rec)\n0 1.8 0 0.9 0.9 1.8 0\n2.6e-8 0 0 0.9 0.9 1.8 0\n5e-8 1.8 0 0.9 0.9 1.8 0"
    close $channel
    dcerror::measure $path 32 256
} -returnCodes error -match glob -result {no record window*}

test command-fails {the command exits non-zero on a missing table} -body {
    global root
    catch {exec tclsh [file join $root scripts dc_error.tcl] --data [file join $workdir absent.txt]} output options
    list [dict get $options -code] [string match "*cannot read*" $output]
} -result {1 1}

# Report in the plain form and fail on any failed case
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "dc_error: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
