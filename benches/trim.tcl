#!/usr/bin/env tclsh
# Abetrim trim and hold

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts decks.tcl]

# The tester's conditions, which the search takes too
set testerTemp $decks::testerTemp
set testerVdd $decks::testerVdd

proc give_up {message} {
    puts stderr "trim bench cannot run: $message"
    exit 1
}

# Write a deck in its own folder and run it alone, returning its log
proc simulate {name body header params {levels levels.spice}} {
    global env work
    set deck [decks::compose $body $header $env(SIGNOFF_NETLIST) [file join $work $levels] $params]
    decks::write $work $name $deck ""
    if {[catch {decks::run $work $name} logs]} {
        give_up $logs
    }
    return [dict get $logs $name]
}

# Search at the tester's conditions, with this corner's process and mismatch sample
if {[catch {decks::start $root} found]} {
    give_up $found
}
lassign $found work image header code
puts "search at $testerTemp C and $testerVdd V found code $code"

# Hold the code on the static pins and read OTA1's offset, on the tester and at the corner
set testerHeader [trimfig::header_at $header $testerTemp $testerVdd]
set params [decks::code_params $code]
set holdDeck [decks::read_file [file join $root benches trim_hold.sp]]
if {[catch {
    set residual [trimfig::figure [simulate tester $holdDeck $testerHeader $params] ota_offset_mv]
} message]} {
    give_up "hold on the tester: $message"
}
if {[catch {
    set ota [trimfig::figure [simulate hold $holdDeck $header $params] ota_offset_mv]
} message]} {
    give_up "hold: $message"
}

# Read the latch threshold at the corner
set log [simulate latch [decks::read_file [file join $root benches latch_threshold.sp]] $header {}]
if {[catch {
    set latch [trimfig::figure $log latch_threshold_mv]
    set delay [trimfig::figure $log strobe_delay_ns]
} message]} {
    give_up "latch: $message"
}

# Measure Cg over Cs1 at the corner, from sc1's capacitors in the netlist
if {[catch {
    lassign [trimfig::resonator_capacitors [decks::read_file $env(SIGNOFF_NETLIST)]] sampling resonator
} message]} {
    give_up "resonator ratio: $message"
}
set body "Abetrim resonator ratio\n"
set index 0
foreach {group node} [list $sampling top_s $resonator top_g] {
    foreach size $group {
        lassign $size width length
        append body "xc[incr index] $node 0 sky130_fd_pr__cap_mim_m3_1 W=$width L=$length MF=1\n"
    }
}
append body "vs top_s 0 dc 0 ac 1\nvg top_g 0 dc 0 ac 1\n.control\nset num_threads=1\nac lin 1 1meg 1meg\n"
append body "let resonator_ratio = imag(i(vg)) / imag(i(vs))\nprint resonator_ratio\n.endc\n.end\n"
set log [simulate ratio $body $header {}]
if {[catch {set ratio [trimfig::figure $log resonator_ratio]} message]} {
    give_up "resonator ratio: $message"
}
if {[catch {set offset [trimfig::input_offset $ota $latch $ratio]} message]} {
    give_up $message
}

puts "trim_code = $code"
puts "residual_mv = [format %.4f $residual]"
puts "ota_offset_mv = [format %.4f $ota]"
puts "drift_mv = [format %.4f [expr {$ota - $residual}]]"
puts "latch_threshold_mv = [format %.4f $latch]"
puts "strobe_delay_ns = [format %.3f $delay]"
puts "resonator_ratio = [format %.5f $ratio]"
puts "latch_share_mv = [format %.4f [expr {$ratio * $latch}]]"
puts "offset_mv = [format %.4f $offset]"
