#!/usr/bin/env tclsh
# Abetrim tone on the transistors and in the model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_bench.tcl]

set amplitude 0.5
set settleClocks 64
set osr 32
set records 16
set clock 20e6
set names {sndr_db snr_db hd2_dbc hd3_dbc}

proc give_up {message} {
    puts stderr "tone bench cannot run: $message"
    exit 1
}

if {[llength $argv] != 2 || ![string is integer -strict [lindex $argv 0]] || ![string is integer -strict [lindex $argv 1]]} {
    give_up "usage: tone.tcl CLOCKS BIN, the record's length in clocks and the tone's bin"
}
lassign $argv clocks tone
set edge [expr {$clocks / (2 * $osr)}]
if {$clocks < 64 || ($clocks & ($clocks - 1)) != 0 || $tone < 5 || $tone > $edge - 2} {
    give_up "the record must be a power of 2 of at least 64 clocks, with the tone between bins 5 and [expr {$edge - 2}], not $clocks clocks at bin $tone"
}

# Print a record's figures under a prefix
proc report {prefix figures} {
    global names
    foreach name $names {
        if {[dict exists $figures $name]} {
            puts [format "%s_%s = %.4f" $prefix $name [dict get $figures $name]]
        }
    }
}

# Name the harmonics above the band, which get no number
proc report_absent {prefix figures} {
    foreach name [dict get $figures absent] {
        puts "$prefix: $name not measured, its bin lies above the band's last bin but two"
    }
}

# Write a bitstream one decision a line, for plot_spectrum.tcl
proc write_bits {path bits} {
    decks::write_file $path "[join $bits \n]\n"
}

# Trim on the tester at 27 C and 1.8 V, with this corner's process
if {[catch {decks::start $root} found]} {
    give_up $found
}
lassign $found work image header code
puts "search found code $code"
puts "trim_code = $code"
puts "tone_bin = $tone"
puts "record_clocks = $clocks"
puts "settle_clocks = $settleClocks"
puts "amplitude_fs = $amplitude"
puts [format "tone_khz = %.4f" [expr {$tone * $clock / $clocks / 1e3}]]

# Convert the tone on the transistors with the code on the static pins
if {[catch {
    set params [list {*}[decks::code_params $code] ".param tone_bin=$tone" ".param record_clocks=$clocks" \
        ".param settle_clocks=$settleClocks" ".param amplitude=$amplitude" ".param tone_phase=0"]
    set body [decks::read_file [file join $root benches tone.sp]]
    decks::write $work tone [decks::compose $body $header $env(SIGNOFF_NETLIST) [file join $work levels.spice] $params] $image
    decks::run $work tone
    set record [spectrum::tone_table [file join $work tone tone_table.txt] $clocks]
    write_bits [file join $work transistors.txt] [dict get $record bits]
    set figures [spectrum::figures [dict get $record bits] $osr $tone]
} message]} {
    give_up $message
}
puts "transistor bitstream: [file join $work transistors.txt]"
report transistors $figures
report_absent transistors $figures
dict for {name extremes} [dict get $record swings] {
    lassign $extremes low high
    puts [format "transistors_%s_min_v = %.4f" $name $low]
    puts [format "transistors_%s_max_v = %.4f" $name $high]
}

# Model parameters at this corner with the same code
if {[catch {modelbench::measure $work $code} parameters]} {
    give_up $parameters
}
if {![dict exists $parameters curve1] || ![dict exists $parameters curve2]} {
    give_up "the parameter decks gave no static transfer curve of the OTAs"
}

# Convert the same tone in the model at evenly spaced starting phases, each
# record on its own seed: with each OTA's DC gain alone and without noise, then
# on the OTAs' measured curves without and with the thermal and latch noise
set quiet [dict replace $parameters noise1 0.0 noise_latch 0.0]
set sets [dict create linear [dict remove $quiet curve1 curve2] noiseless $quiet noisy $parameters]
if {[catch {
    set model [modelbench::compile $work]
    dict for {group groupParameters} $sets {
        set values [dict create]
        for {set index 1} {$index <= $records} {incr index} {
            set phase [expr {2.0 * acos(-1.0) * ($index - 1) / $records}]
            set name [format "model_%s_%02d" $group $index]
            set bits [modelbench::run_model $work $model $name $groupParameters +samples=$clocks +skip=$settleClocks \
                +tone=$tone +amplitude=$amplitude +tone_phase=[format %.9g $phase] +seed=$index]
            set figures [spectrum::figures $bits $osr $tone]
            report $name $figures
            foreach figure $names {
                if {[dict exists $figures $figure]} {
                    dict lappend values $figure [dict get $figures $figure]
                }
            }
        }
        report_absent model_$group $figures
        dict for {figure measured} $values {
            if {[llength $measured] != $records} {
                error "$group: $figure was measured in [llength $measured] of $records records"
            }
            set spread [spectrum::spread $measured]
            puts [format "model_%s_%s_mean = %.4f" $group $figure [dict get $spread mean]]
            puts [format "model_%s_%s_std = %.4f" $group $figure [dict get $spread std]]
            puts [format "model_%s_%s_min = %.4f" $group $figure [tcl::mathfunc::min {*}$measured]]
            puts [format "model_%s_%s_max = %.4f" $group $figure [tcl::mathfunc::max {*}$measured]]
        }
    }
} message]} {
    give_up $message
}
puts "The transistors convert without noise, because ngspice devices are silent in transient."
puts "The linear records give each OTA its DC gain alone. The others follow each OTA's static transfer curve."
puts "The model's thermal and latch noise in the noisy records are .noise estimates."
