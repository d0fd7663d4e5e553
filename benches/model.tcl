#!/usr/bin/env tclsh
# Abetrim model with parameters from the transistors

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_bench.tcl]

# OTA1 is held at mid code; the offset there is that of the trim core
set code 64
set samples 16384
set tone 67
set amplitude 0.5
set osr 32

proc give_up {message} {
    puts stderr "model bench cannot run: $message"
    exit 1
}

if {[catch {levels::environment $root} found]} {
    give_up $found
}
set work [lindex $found 0]
if {[catch {levels::write $root $env(SIGNOFF_NETLIST) [file join $work levels.spice] {}} message]} {
    give_up $message
}

# Simulate the blocks at this corner
if {[catch {modelbench::measure $work $code} parameters]} {
    give_up $parameters
}

# Run a -6 dBFS tone on the OTAs' static transfer curves with the thermal and
# latch noise, then without either, and once more with the noise on each OTA's
# DC gain alone
if {[catch {
    set image [modelbench::compile $work]
    set noisy [modelbench::run_model $work $image tone $parameters \
        +samples=$samples +tone=$tone +amplitude=$amplitude +seed=1]
    set quiet [modelbench::run_model $work $image tone_noiseless [dict replace $parameters noise1 0.0 noise_latch 0.0] \
        +samples=$samples +tone=$tone +amplitude=$amplitude +seed=1]
    set linear [modelbench::run_model $work $image tone_linear [dict remove $parameters curve1 curve2] \
        +samples=$samples +tone=$tone +amplitude=$amplitude +seed=1]
    set sndr [dict get [spectrum::sndr $noisy $osr $tone] sndr_db]
    set sndrQuiet [dict get [spectrum::sndr $quiet $osr $tone] sndr_db]
    set sndrLinear [dict get [spectrum::sndr $linear $osr $tone] sndr_db]
} message]} {
    give_up $message
}

puts "The thermal noise is a .noise estimate: kT/C of Cs1 and OTA1's output noise in its integrating phase."
puts "The latch noise is a .noise estimate: the preamplifier's output noise over 1 kHz to 10 GHz with the strobe low,"
puts "and the StrongARM core's input pair noise over its window before regeneration, both taken back by the preamplifier gain."
puts [format "input_noise_uv = %.4g" [expr {1e6 * [dict get $parameters noise1]}]]
puts [format "latch_noise_uv = %.4g" [expr {1e6 * [dict get $parameters noise_latch]}]]
puts "Each OTA's summing-node error follows its static transfer curve from a DC sweep of its loop fixture,"
puts "except in sndr_linear_db, where it is the output over the DC gain."
puts [format "sndr_linear_db = %.4f" $sndrLinear]
puts [format "sndr_noiseless_db = %.4f" $sndrQuiet]
puts [format "sndr_db = %.4f" $sndr]
