#!/usr/bin/env tclsh
# Trim search logic tests

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root

# Work in the signoff run folder when there is one
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work build/logic
}
file mkdir $work

# Stop with status 2 when a bench cannot run, and with 1 when a figure fails
proc give_up {message} {
    puts stderr "logic tests cannot run: $message"
    exit 2
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        give_up "$tool is not installed"
    }
}

# Compile and run one bench, echo its output, and return its figure
proc run_bench {work bench figure {models {}}} {
    set image [file join $work $bench.vvp]
    puts "compile $bench"
    if {[catch {exec iverilog -g2012 -o $image rtl/trim_search.sv {*}$models tests/logic/$bench.sv 2>@1} output]} {
        puts $output
        give_up "$bench does not compile"
    }

    puts "run $bench"
    set channel [open |[list vvp -n $image 2>@1] r]
    set value ""
    while {[gets $channel line] >= 0} {
        puts $line
        if {[regexp "^$figure = (\\d+)\$" $line -> number]} {
            set value $number
        }
    }
    if {[catch {close $channel} message]} {
        give_up "$bench ended with an error: $message"
    }
    if {$value eq ""} {
        give_up "$bench printed no $figure"
    }
    return $value
}

set failures [run_bench $work trim_search_tb failures model/trim_path.sv]
set unknown [run_bench $work trim_search_reset_tb unknown_outputs]

# Under signoff the figures are the verdict, so a counted failure still exits 0
if {$failures != 0 || $unknown != 0} {
    puts "logic tests failed"
    exit [expr {"--figures" in $argv ? 0 : 1}]
}
puts "logic tests passed"
