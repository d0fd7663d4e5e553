#!/usr/bin/env tclsh
# Abetrim trim and hold

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_figures.tcl]
source [file join $root scripts levels.tcl]

# The tester trims at room temperature and the nominal supply
set testerTemp 27
set testerVdd 1.8

proc give_up {message} {
    puts stderr "trim bench cannot run: $message"
    exit 1
}

namespace import levels::read_file levels::write_file

# Check the environment and the logic image
if {[catch {levels::environment $root} found]} {
    give_up $found
}
lassign $found work image

# Link the logic image under a short lowercase name, since ngspice lowercases sim_args
set link [file join $work trim_search.vvp]
file delete $link
file link -symbolic $link $image

# Write the macro's levels; the search deck brings its own stand-in for integrator 2
foreach {name skip} {levels.spice {} search_levels.spice {integrator2.spice}} {
    if {[catch {levels::write $root $env(SIGNOFF_NETLIST) [file join $work $name] $skip} message]} {
        give_up $message
    }
}

# Run one deck in the work folder, echo its log, and return the log
proc simulate {name body header params {levels levels.spice}} {
    global env work
    set lines {}
    foreach line [split $body \n] {
        # levels.spice holds the hand-written levels already
        if {![regexp {^\.include\s+"?spice/} $line]} {
            lappend lines $line
        }
    }
    set deck [join [list [lindex $lines 0] $header ".include \"$env(SIGNOFF_NETLIST)\"" \
        ".include \"$levels\"" {*}$params {*}[lrange $lines 1 end]] \n]
    write_file [file join $work $name.sp] $deck

    puts "== ngspice $name"
    set status [catch {exec ngspice -b -o $name.log $name.sp >@stdout 2>@stderr} message]
    set log [read_file [file join $work $name.log]]
    puts $log
    if {$status} {
        give_up "ngspice $name failed: $message"
    }
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\b|Timestep too small|Unable to open input file} $line]} {
            give_up "ngspice $name: [string trim $line]"
        }
    }
    return $log
}

cd $work
set header [read_file $env(SIGNOFF_HEADER)]

# Search at the tester's conditions, with this corner's process and mismatch sample
if {[catch {trimfig::header_at $header $testerTemp $testerVdd} testerHeader]} {
    give_up $testerHeader
}
set log [simulate search [read_file [file join $root benches trim_search.sp]] $testerHeader {} search_levels.spice]
if {[catch {
    set code [trimfig::code_value [trimfig::figure $log trim_code]]
    set done [trimfig::figure $log done_read]
} message]} {
    give_up "search: $message"
}
if {$done < 0.5} {
    give_up "search: trim_done was low when the tester read the code"
}
puts "search at $testerTemp C and $testerVdd V found code $code"

# Hold the code on the static pins and read OTA1's offset, on the tester and at the corner
set params {}
set bit 0
foreach value [trimfig::code_bits $code] {
    lappend params ".param code_b[incr bit]=$value"
}
set holdDeck [read_file [file join $root benches trim_hold.sp]]
set log [simulate tester $holdDeck $testerHeader $params]
if {[catch {set residual [trimfig::figure $log ota_offset_mv]} message]} {
    give_up "hold on the tester: $message"
}
set log [simulate hold $holdDeck $header $params]
if {[catch {set ota [trimfig::figure $log ota_offset_mv]} message]} {
    give_up "hold: $message"
}

# Read the latch threshold at the corner
set log [simulate latch [read_file [file join $root benches latch_threshold.sp]] $header {}]
if {[catch {
    set latch [trimfig::figure $log latch_threshold_mv]
    set delay [trimfig::figure $log strobe_delay_ns]
} message]} {
    give_up "latch: $message"
}

# Measure Cg over Cs1 at the corner, from sc1's capacitors in the netlist
if {[catch {
    lassign [trimfig::resonator_capacitors [read_file $env(SIGNOFF_NETLIST)]] sampling resonator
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
