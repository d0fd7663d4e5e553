#!/usr/bin/env tclsh
# Tone record of transistors and model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_figures.tcl]
cd $root

proc give_up {message} {
    puts stderr "tone record: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        give_up "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The short form runs the 512-clock bench at tt alone and writes under build/
set reuse 0
set short 0
set trtol 1
foreach argument $argv {
    switch -- $argument {
        --reuse {set reuse 1}
        --short {set short 1}
        --without-trtol1 {set trtol 0}
        default {
            puts stderr "usage: tone_record.tcl ?--reuse? ?--short? ?--without-trtol1?"
            exit 2
        }
    }
}
if {$short} {
    set bench tone_short
    set corners {tt}
    set out build/signoff/tone-short
    set record build/signoff/tone-short-record/tone_record.md
} else {
    set bench tone
    set corners {tt ss_hot}
    set out build/signoff/tone
    set record doc/tone_record.md
}
set trtolOut $out-trtol1
set runs $out-runs.txt
set plots [file join [file dirname $record] plots]
set groups {linear noiseless noisy}
set figures {sndr_db {SNDR (dB)} snr_db {SNR (dB)} hd2_dbc {HD2 (dBc)} hd3_dbc {HD3 (dBc)}}
set outputs {v1p v1n v2p v2n}

proc simulate {arguments} {
    puts "== signoff sim [join $arguments]"
    if {[catch {exec signoff sim {*}$arguments >@stdout 2>@stderr} message]} {
        give_up "signoff sim [join $arguments] failed: $message"
    }
}

# Run the bench at both corners with xtrtol=7 and at tt with trtol 1
if {!$reuse} {
    set commit [exec git rev-parse --short HEAD]
    set dirty [expr {[exec git status --porcelain --untracked-files=no] ne ""}]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    file delete $runs
    puts "tone record: $bench at [join $corners {, }] on $commit"
    simulate [list sweeps/tone.toml $bench --corner [join $corners ,] -j 2 --out $out]
    if {$trtol} {
        simulate [list sweeps/tone_trtol1.toml $bench --corner tt -j 2 --out $trtolOut]
    }
    set channel [open $runs w]
    puts $channel "commit $commit[expr {$dirty ? " with uncommitted changes" : ""}], on $date"
    close $channel
}

# Say which commit the runs come from; a record of unknown runs is refused
set source [string trim [read_text $runs]]
if {$source eq ""} {
    give_up "$runs does not say which commit the runs come from"
}

# Read a figure, or the bench's note that a harmonic lies above the band
proc figure {text name prefix} {
    if {![catch {trimfig::figure $text ${prefix}_$name} value]} {
        return $value
    }
    if {[regexp -line "^${prefix}: $name not measured" $text]} {
        return absent
    }
    give_up "the log prints no ${prefix}_$name"
}

proc cell {value} {
    if {$value eq "absent"} {
        return "above the band"
    }
    return [format %.2f $value]
}

# Collect every corner's figures
set logs [dict create]
foreach corner $corners {
    dict set logs $corner [read_text [file join $out spec $bench $corner command.log]]
}
if {$trtol} {
    dict set logs trtol1 [read_text [file join $trtolOut spec $bench tt command.log]]
}
set settings {}
dict for {name text} $logs {
    set values {}
    foreach setting {tone_bin record_clocks settle_clocks amplitude_fs tone_khz trim_code} {
        if {[catch {trimfig::figure $text $setting} value]} {
            give_up "$name: $value"
        }
        lappend values $value
    }
    if {[llength $settings] && [lrange $values 0 4] ne [lrange $settings 0 4]} {
        give_up "$name converts another tone ([join $values]) than [join $settings]"
    }
    set settings $values
    dict set codes $name [format %.0f [lindex $values 5]]
}
lassign $settings tone clocks settle amplitude kilohertz
set decibels [format %.0f [expr {20.0 * log10($amplitude)}]]

# One table a corner: transistors beside the model's mean and spread
set sections {}
set swingRows {}
foreach corner $corners {
    set text [dict get $logs $corner]
    set rows {}
    foreach {name label} $figures {
        set transistors [figure $text $name transistors]
        set cells [list $label [cell $transistors]]
        foreach group $groups {
            foreach statistic {mean std} {
                if {$transistors eq "absent"} {
                    lappend cells -
                } else {
                    lappend cells [format %.2f [figure $text ${name}_$statistic model_$group]]
                }
            }
        }
        lappend rows "| [join $cells { | }] |"
    }

    # Judge the transistors against the linear, noiseless records
    set sndr [figure $text sndr_db transistors]
    set mean [figure $text sndr_db_mean model_linear]
    set std [figure $text sndr_db_std model_linear]
    set low [figure $text sndr_db_min model_linear]
    set high [figure $text sndr_db_max model_linear]
    set within [expr {abs($sndr - $mean) <= $std ? "within" : "outside"}]
    set judgement "The transistor SNDR of [format %.2f $sndr] dB lies $within one standard deviation of the linear records' mean ([format %.2f [expr {$mean - $std}]] to [format %.2f [expr {$mean + $std}]] dB), whose 16 records range from [format %.2f $low] to [format %.2f $high] dB."
    set hd3 [figure $text hd3_dbc transistors]
    if {$hd3 ne "absent"} {
        set floor [figure $text hd3_dbc_mean model_linear]
        set hd3Std [figure $text hd3_dbc_std model_linear]
        set place [expr {$hd3 <= $floor + $hd3Std ? "at or below" : "above"}]
        append judgement " Its third harmonic, [format %.2f $hd3] dBc, lies $place the floor of those records ([format %.2f $floor] dBc, spread [format %.2f $hd3Std] dB)."
    }
    lappend sections "## $corner\n\nThe search trimmed the nominal die to code [dict get $codes $corner]. $judgement\n\n| Figure | Transistors | Linear model, mean | Spread | Model on curves, mean | Spread | Model with noise, mean | Spread |\n|---|---|---|---|---|---|---|---|\n[join $rows \n]\n"

    foreach output $outputs {
        foreach side {min max} {
            dict set swings $corner $output $side [figure $text ${output}_${side}_v transistors]
        }
    }
}

# Truncation tolerance at tt, against the linear records' spread
set sndr7 [figure [dict get $logs tt] sndr_db transistors]
if {$trtol} {
    set sndr1 [figure [dict get $logs trtol1] sndr_db transistors]
    set spread [figure [dict get $logs tt] sndr_db_std model_linear]
    set difference [expr {$sndr1 - $sndr7}]
    set verdict [expr {abs($difference) > $spread ? "more" : "less"}]
    set trtolRows {}
    foreach {name label} $figures {
        lappend trtolRows "| $label | [cell [figure [dict get $logs tt] $name transistors]] | [cell [figure [dict get $logs trtol1] $name transistors]] |"
    }
    set trtolText "At tt the transistors convert the same tone once more with trtol 1, the setting that ngspice takes for a deck with XSPICE devices (`sweeps/tone_trtol1.toml`). The SNDR moves by [format %+.2f $difference] dB, which is $verdict than the linear records' spread of [format %.2f $spread] dB. The two runs trim to codes [dict get $codes tt] and [dict get $codes trtol1][expr {[dict get $codes tt] == [dict get $codes trtol1] ? "." : ", so the difference holds the change of OTA1's offset between the two codes as well."}]

| Figure | xtrtol 7 | trtol 1 |
|---|---|---|
[join $trtolRows \n]"
    set closing "tone record: transistor SNDR at tt [format %.2f $sndr7] dB, trtol 1 [format %.2f $sndr1] dB"
} else {
    set trtolText "This record holds no run with trtol 1, the setting that ngspice takes for a deck with XSPICE devices (`sweeps/tone_trtol1.toml`), so it does not say whether xtrtol=7 moves the transistor record. `signoff/pending` lists that run."
    set closing "tone record: transistor SNDR at tt [format %.2f $sndr7] dB, no trtol 1 run"
}

# Integrator swings at every corner
set swingHead "| Output |"
set swingRule "|---|"
foreach corner $corners {
    append swingHead " $corner, least (V) | $corner, greatest (V) |"
    append swingRule "---|---|"
}
foreach output $outputs {
    set line "| $output |"
    foreach corner $corners {
        foreach side {min max} {
            append line " [format %.3f [dict get $swings $corner $output $side]] |"
        }
    }
    lappend swingRows $line
}

# Draw the transistor spectrum of each corner and the linear model's at tt,
# once every bitstream is there
file mkdir $plots
set caption "${decibels} dBFS tone at [format %.1f $kilohertz] kHz, [format %.0f $clocks] clocks"
set spectra {}
set images {}
foreach corner $corners {
    lappend spectra tone_transistors_$corner.png [file join $out spec $bench $corner transistors.txt] "Transistors at $corner, $caption"
    lappend images "!\[Transistors at $corner\](plots/tone_transistors_$corner.png)"
}
lappend spectra tone_model_tt.png [file join $out spec $bench tt model_linear_01.txt] "Linear model without noise at tt, $caption, phase 0"
lappend images "!\[Linear model without noise at tt\](plots/tone_model_tt.png)"
foreach {name path title} $spectra {
    if {![file exists $path]} {
        give_up "$path is missing"
    }
}
foreach {name path title} $spectra {
    if {[catch {exec tclsh scripts/plot_spectrum.tcl [file join $plots $name] $path $title >@stdout 2>@stderr} message]} {
        give_up "plot of $path failed: $message"
    }
}

# Write the record whole, or not at all
set text "# Tone record

This file is generated by `make tone-record` (scripts/tone_record.tcl) from runs on $source. Do not edit it by hand. To write it again from the same runs, use `tclsh scripts/tone_record.tcl --reuse`.

At each corner the production search trims the nominal die at 27 C and 1.8 V, and the whole macro then converts a ${decibels} dBFS tone at bin [format %.0f $tone] ([format %.1f $kilohertz] kHz) for [format %.0f $clocks] clocks after [format %.0f $settle] settling clocks, with the found code on the static pins (`benches/tone.sp`). The view is the extracted trim core with the schematics of the other blocks. The transistors convert without noise, because ngspice devices are silent in transient. The real-number model takes its parameters from the blocks' decks at the same corner and code, and converts the same tone in 16 records whose starting phases are spread evenly over one period. It does so three times. The linear records give each OTA its DC gain alone and leave out the thermal and latch noise, which is the view that the transistors should match. The records on curves give each OTA the static transfer that its loop testbench measured, so that the model follows the transistors' bend, once without and once with the noise, as in the datasheet. The noise is a .noise estimate.

Every figure comes from a Hann-windowed spectrum of the bitstream over the band up to bin [format %.0f [expr {$clocks / 64}]]. The tone and each harmonic take their bin and two on either side, and the SNR leaves both harmonics out. A harmonic above the band's last bin but two is not measured. The spread is the sample standard deviation of the 16 model records.

[join $sections \n]
## Truncation tolerance

$trtolText

## Integrator swings

The table gives the least and greatest voltage of each integrator output over the recorded clocks of the transistor run.

$swingHead
$swingRule
[join $swingRows \n]

## Spectra

[join $images "\n\n"]
"
file mkdir [file dirname $record]
set channel [open $record.part w]
puts -nonewline $channel $text
close $channel
file rename -force $record.part $record
puts "$closing; written to $record"
