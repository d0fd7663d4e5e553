#!/usr/bin/env tclsh
# Abetrim DC transfer of the transistors against the model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_bench.tcl]
source [file join $root scripts dc_error.tcl]

set inputs {minus_half -0.5 minus_quarter -0.25 zero 0.0 plus_quarter 0.25 plus_half 0.5}
set settleClocks 32
set averageClocks 256

proc give_up {message} {
    puts stderr "model_dc bench cannot run: $message"
    exit 1
}

# Search on the tester at 27 C and 1.8 V, on this corner's nominal die
if {[catch {decks::start $root} found]} {
    give_up $found
}
lassign $found work image header code
puts "search found code $code"

# Convert each input on the transistors with the code on the static pins
if {[catch {decks::convert $root $work $header $image $code $inputs} message]} {
    give_up $message
}

# Model parameters at this corner with the same code
if {[catch {modelbench::measure $work $code} parameters]} {
    give_up $parameters
}

# The model converts each input for as many clocks, from reset, with the thermal
# noise, once with the OTAs' static transfer curves and once with their DC gains
set worst -1.0
set worstLinear -1.0
if {[catch {
    set model [modelbench::compile $work]
    set clocks [expr {$settleClocks + $averageClocks}]
    foreach {name input} $inputs {
        set figures [dcerror::measure [file join $work $name bitstream.txt] $settleClocks $averageClocks]
        if {[llength [dict keys $figures window*_average_fs]] != 1} {
            error "$name: the bitstream holds [llength [dict keys $figures window*_average_fs]] record windows, not 1"
        }
        set transistors [dict get $figures window1_average_fs]
        set record [modelbench::run_model $work $model $name $parameters +samples=$clocks \
            +skip=0 +amplitude=0 +dc=$input +seed=1]
        set average [dcerror::triangular_average [lrange $record $settleClocks end]]
        set difference [expr {100.0 * abs($average - $transistors)}]
        set record [modelbench::run_model $work $model ${name}_linear [dict remove $parameters curve1 curve2] \
            +samples=$clocks +skip=0 +amplitude=0 +dc=$input +seed=1]
        set linear [dcerror::triangular_average [lrange $record $settleClocks end]]
        set linearDifference [expr {100.0 * abs($linear - $transistors)}]
        puts [format "%s_transistors_fs = %.6g" $name $transistors]
        puts [format "%s_model_fs = %.6g" $name $average]
        puts [format "%s_difference_pct = %.6g" $name $difference]
        puts [format "%s_linear_fs = %.6g" $name $linear]
        puts [format "%s_linear_difference_pct = %.6g" $name $linearDifference]
        set worst [expr {max($worst, $difference)}]
        set worstLinear [expr {max($worstLinear, $linearDifference)}]
    }
} message]} {
    give_up $message
}
puts "The model's thermal noise is a .noise estimate."
puts "Each OTA's summing-node error follows its static transfer curve, except in the linear figures,"
puts "where it is the output over the DC gain."
puts "trim_code = $code"
puts [format "agreement_linear_pct = %.6g" $worstLinear]
puts [format "agreement_pct = %.6g" $worst]
