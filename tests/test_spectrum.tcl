# Tests of the spectrum and SNDR measurement

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spectrum.tcl]
set cases [file join $root tests cases spectrum]

# A record of n samples: a unit tone at bin tone plus sines given as bin amplitude pairs
proc record {n tone sines} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set i 0} {$i < $n} {incr i} {
        set value [expr {sin(2.0 * $pi * $tone * $i / $n)}]
        foreach {bin amplitude} $sines {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $i / $n + 0.7)}]
        }
        lappend samples $value
    }
    return $samples
}

proc sndr {sines {tone 37}} {
    format %.3f [dict get [spectrum::sndr [record 4096 $tone $sines] 32 $tone] sndr_db]
}

# known answers
test spur-40 {a spur 40 dB below the tone reads 40 dB} -body {
    sndr {53 0.01}
} -result 40.000

test spur-double {twice the spur reads 6.02 dB less} -body {
    sndr {53 0.02}
} -result 33.979

test spurs-sum {two spurs add their powers} -body {
    sndr {20 0.01 50 0.02}
} -result 33.010

test spurs-swapped {the same spurs in the other order read the same} -body {
    sndr {20 0.02 50 0.01}
} -result 33.010

test tone-low {a tone low in the band} -body {
    sndr {53 0.01} 5
} -result 40.000

# band edges
test edge-inside {a spur whose lobe ends at the band's last bin counts whole} -body {
    sndr {63 0.01}
} -result 40.000

test out-of-band {a spur above the band does not count} -body {
    sndr {53 0.01 70 0.3 1000 0.5}
} -result 40.000

test dc {an offset does not count} -body {
    set samples [lmap value [record 4096 37 {53 0.01}] {expr {$value + 0.3}}]
    format %.3f [dict get [spectrum::sndr $samples 32 37] sndr_db]
} -result 40.000

test edge-bin {the band of 4096 samples at OSR 32 ends at bin 64} -body {
    dict get [spectrum::sndr [record 4096 37 {53 0.01}] 32 37] edge_bin
} -result 64

# bad input
test tone-outside {a tone above the band fails} -body {
    spectrum::sndr [record 4096 37 {}] 32 63
} -returnCodes error -result {tone bin 63 lies outside the band of bins 5 to 62}

test tone-dc {a tone in the DC bins fails} -body {
    spectrum::sndr [record 4096 37 {}] 32 2
} -returnCodes error -result {tone bin 2 lies outside the band of bins 5 to 62}

test clean {a clean tone reads far above any converter} -body {
    expr {[dict get [spectrum::sndr [record 4096 37 {}] 32 37] sndr_db] > 200}
} -result 1

test length {a record that is not a power of 2 fails} -body {
    spectrum::sndr [lrange [record 4096 37 {53 0.01}] 0 4094] 32 37
} -returnCodes error -result {the record holds 4095 samples, not a power of 2 of at least 64}

test read {a record file is read one sample a line} -body {
    spectrum::read_record [file join $cases five.txt]
} -result {1 -1 1 -1 1}

test read-missing {a missing record fails} -body {
    spectrum::read_record [file join $cases absent.txt]
} -returnCodes error -match glob -result {cannot read the record *absent.txt}

test read-garbled {a garbled line fails} -body {
    spectrum::read_record [file join $cases garbled.txt]
} -returnCodes error -match glob -result {line 4 of *garbled.txt is not a number: 0.5.2}

test read-nan {nan fails} -body {
    spectrum::read_record [file join $cases nan.txt]
} -returnCodes error -match glob -result {line 3 of *nan.txt is not a number: nan}

test read-empty {an empty record fails} -body {
    spectrum::read_record [file join $cases empty.txt]
} -returnCodes error -match glob -result {the record *empty.txt holds no samples}

# Figures of a tone with harmonics: levels in dBc as amplitudes against the unit tone
proc dbc {level} {
    expr {10.0 ** ($level / 20.0)}
}

proc figures {sines {tone 11}} {
    set figures [spectrum::figures [record 4096 $tone $sines] 32 $tone]
    set result {}
    foreach name {sndr_db snr_db hd2_dbc hd3_dbc} {
        if {[dict exists $figures $name]} {
            lappend result $name [format %.3f [dict get $figures $name]]
        }
    }
    return $result
}

test harmonics-2-3 {a 2nd harmonic at -50 dBc and a 3rd at -60 dBc read as such} -body {
    figures [list 22 [dbc -50] 33 [dbc -60] 50 0.01]
} -result {sndr_db 39.547 snr_db 40.000 hd2_dbc -50.000 hd3_dbc -60.000}

test harmonics-3-2 {the same levels the other way round read the other way round} -body {
    figures [list 22 [dbc -60] 33 [dbc -50] 50 0.01]
} -result {sndr_db 39.547 snr_db 40.000 hd2_dbc -60.000 hd3_dbc -50.000}

test harmonic-double {twice the 2nd harmonic reads 6.02 dB more, and the SNR stays} -body {
    figures [list 22 [expr {2 * [dbc -50]}] 33 [dbc -60] 50 0.01]
} -result {sndr_db 38.508 snr_db 40.000 hd2_dbc -43.979 hd3_dbc -60.000}

test snr-double {twice the spur reads 6.02 dB less SNR, and the harmonics stay} -body {
    figures [list 22 [dbc -50] 33 [dbc -60] 50 0.02]
} -result {sndr_db 33.862 snr_db 33.979 hd2_dbc -50.000 hd3_dbc -60.000}

test harmonics-sndr {the SNDR of the figures is that of spectrum::sndr} -body {
    set samples [record 4096 11 [list 22 [dbc -50] 33 [dbc -60] 50 0.01]]
    expr {abs([dict get [spectrum::figures $samples 32 11] sndr_db] - [dict get [spectrum::sndr $samples 32 11] sndr_db]) < 1e-9}
} -result 1

test harmonic-edge {a 2nd harmonic at the band's last bin but two is measured} -body {
    figures [list 62 [dbc -50] 50 0.01] 31
} -result {sndr_db 39.586 snr_db 40.000 hd2_dbc -50.000}

test harmonic-above {a 3rd harmonic above the band's last bin but two is absent and counts as noise} -body {
    set figures [spectrum::figures [record 4096 21 [list 42 [dbc -50] 63 0.01]] 32 21]
    list [format %.3f [dict get $figures snr_db]] [format %.3f [dict get $figures hd2_dbc]] \
        [dict exists $figures hd3_dbc] [dict get $figures absent]
} -result {40.000 -50.000 0 hd3_dbc}

test harmonic-absent {asking for an absent harmonic fails} -body {
    dict get [spectrum::figures [record 4096 32 {50 0.01}] 32 32] hd2_dbc
} -returnCodes error -match glob -result {key "hd2_dbc" not known*}

test harmonics-both-absent {a tone high in the band has neither harmonic} -body {
    dict get [spectrum::figures [record 4096 37 {50 0.01}] 32 37] absent
} -result {hd2_dbc hd3_dbc}

test figures-tone-outside {a tone above the band fails in the figures too} -body {
    spectrum::figures [record 4096 37 {}] 32 63
} -returnCodes error -result {tone bin 63 lies outside the band of bins 5 to 62}

test figures-tone-dc {a tone in the DC bins fails in the figures too} -body {
    spectrum::figures [record 4096 37 {}] 32 4
} -returnCodes error -result {tone bin 4 lies outside the band of bins 5 to 62}

test figures-empty {an empty record fails} -body {
    spectrum::figures {} 32 11
} -returnCodes error -result {the record holds 0 samples, not a power of 2 of at least 64}

test figures-garbled {a sample that is not a number fails} -body {
    spectrum::figures [lreplace [record 4096 11 {50 0.01}] 2 2 0.5.2] 32 11
} -returnCodes error -result {sample 3 is not a number: 0.5.2}

test figures-garbled-file {a garbled record file fails before its figures} -body {
    spectrum::figures [spectrum::read_record [file join $cases garbled.txt]] 32 11
} -returnCodes error -match glob -result {line 4 of *garbled.txt is not a number: 0.5.2}

test figures-empty-file {an empty record file fails before its figures} -body {
    spectrum::figures [spectrum::read_record [file join $cases empty.txt]] 32 11
} -returnCodes error -match glob -result {the record *empty.txt holds no samples}

# Mean and spread of a set of records
test spread {mean and sample standard deviation} -body {
    set result [spectrum::spread {50 52 54 56}]
    list [format %.4f [dict get $result mean]] [format %.4f [dict get $result std]]
} -result {53.0000 2.5820}

test spread-order {the order of the values does not matter} -body {
    set result [spectrum::spread {56 50 54 52}]
    list [format %.4f [dict get $result mean]] [format %.4f [dict get $result std]]
} -result {53.0000 2.5820}

test spread-one {a single value has no spread} -body {
    spectrum::spread {50}
} -returnCodes error -result {a spread needs at least 2 values, not 1}

test spread-garbled {a value that is not a number fails} -body {
    spectrum::spread {50 nan 52}
} -returnCodes error -result {nan is not a number}

# Tone deck tables: a clock a group of four rows, as dc_error's tests write them.
# bits are the decisions in the window, outputs a dict of each output's value
# for every window clock; idle clocks before and after it hold wider swings.
set tableDirectory [makeDirectory spectrum_tables]

proc write_tone_table {name bits outputs {before 3} {after 3} {columns {}}} {
    global tableDirectory
    set vdd 1.8
    set period 50e-9
    set names {v1p v1n v2p v2n}
    if {![llength $columns]} {
        set columns {v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)}
    }
    set lines [list "time v(clk) v(bs) v(inp) v(inn) v(vdd) v(rec) [join $columns]"]
    set clocks [concat [lrepeat $before idle] $bits [lrepeat $after idle]]
    set level 0.0
    set inside 0
    for {set clock 0} {$clock < [llength $clocks]} {incr clock} {
        set bit [lindex $clocks $clock]
        set start [expr {$clock * $period}]
        if {$bit eq "idle"} {
            set record 0
            set values [expr {$clock % 2 ? {1.75 0.05 1.79 0.01} : {0.05 1.75 0.01 1.79}}]
        } else {
            set record $vdd
            set values {}
            foreach output $names {
                lappend values [lindex [dict get $outputs $output] $inside]
            }
            incr inside
            set level [expr {$bit > 0 ? $vdd : 0.0}]
        }
        # the opposite decision sits on the rising edge, so a swapped edge reads it
        set glitch [expr {$vdd - $level}]
        lappend lines "$start $vdd $glitch 0.9 0.9 $vdd $record [join $values]"
        lappend lines "[expr {$start + 0.25 * $period}] $vdd $level 0.9 0.9 $vdd $record [join $values]"
        lappend lines "[expr {$start + 0.5 * $period + 1e-9}] 0.0 $level 0.9 0.9 $vdd $record [join $values]"
        lappend lines "[expr {$start + 0.75 * $period}] 0.0 $level 0.9 0.9 $vdd $record [join $values]"
    }
    set path [file join $tableDirectory $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

set toneBits {1 -1 -1 1 1 1 -1 1}
set toneOutputs {
    v1p {1.00 1.10 1.35 0.95 0.90 0.55 1.00 1.20}
    v1n {0.80 0.45 0.70 0.85 0.90 1.05 1.25 0.60}
    v2p {1.00 1.00 1.20 1.50 0.80 0.90 1.10 0.30}
    v2n {1.45 0.90 0.80 0.70 0.35 0.90 0.90 1.00}
}

test table-bits {the decisions in the window are read on the falling edges} -body {
    dict get [spectrum::tone_table [write_tone_table bits.txt $toneBits $toneOutputs] 8] bits
} -result {1 -1 -1 1 1 1 -1 1}

test table-swings {each output's least and greatest value in the window} -body {
    dict get [spectrum::tone_table [write_tone_table swings.txt $toneBits $toneOutputs] 8] swings
} -result {v1p {0.55 1.35} v1n {0.45 1.25} v2p {0.3 1.5} v2n {0.35 1.45}}

test table-swings-reversed {the same values in the other order give the same extremes} -body {
    set reversed [dict map {name values} $toneOutputs {lreverse $values}]
    dict get [spectrum::tone_table [write_tone_table reversed.txt [lreverse $toneBits] $reversed] 8] swings
} -result {v1p {0.55 1.35} v1n {0.45 1.25} v2p {0.3 1.5} v2n {0.35 1.45}}

test table-window-start {a window at the table's start still leaves out the clocks after it} -body {
    dict get [spectrum::tone_table [write_tone_table start.txt $toneBits $toneOutputs 0 2] 8] swings
} -result {v1p {0.55 1.35} v1n {0.45 1.25} v2p {0.3 1.5} v2n {0.35 1.45}}

test table-short {a window with fewer decisions than asked fails} -body {
    spectrum::tone_table [write_tone_table short.txt $toneBits $toneOutputs] 9
} -returnCodes error -match glob -result {the record window of *short.txt holds 8 decisions, not 9}

test table-long {a window with more decisions than asked fails} -body {
    spectrum::tone_table [write_tone_table long.txt $toneBits $toneOutputs] 7
} -returnCodes error -match glob -result {the record window of *long.txt holds 8 decisions, not 7}

test table-two-windows {a table that marks two windows fails} -body {
    set bits [lreplace $toneBits 4 4 idle]
    spectrum::tone_table [write_tone_table two.txt $bits $toneOutputs] 7
} -returnCodes error -match glob -result {*two.txt marks 2 record windows, not 1}

test table-no-window {a table without a window fails} -body {
    spectrum::tone_table [write_tone_table none.txt {} {}] 8
} -returnCodes error -match glob -result {*none.txt marks 0 record windows, not 1}

test table-missing-column {a table without an integrator output fails} -body {
    set columns {v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2x)}
    spectrum::tone_table [write_tone_table column.txt $toneBits $toneOutputs 3 3 $columns] 8
} -returnCodes error -match glob -result {*column.txt has no column v(xdut.v2n)}

test table-garbled {a table with a garbled number fails} -body {
    set path [write_tone_table garbled.txt $toneBits $toneOutputs]
    set channel [open $path a]
    puts $channel "1e-6 1.8 0 0.9 0.9 1.8 0 1.0 0.8 x.y 1.0"
    close $channel
    spectrum::tone_table $path 8
} -returnCodes error -match glob -result {*is not a number}

test table-missing {a missing table fails} -body {
    spectrum::tone_table [file join $tableDirectory absent.txt] 8
} -returnCodes error -match glob -result {cannot read *absent.txt}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "spectrum: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
