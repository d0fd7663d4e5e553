# Tests of the macro level writer

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts levels.tcl]
set out [makeDirectory levels-out]

# Work on a copy of the cases, since some tests change a level
set cases [file join $out root]
file delete -force $cases
file copy [file join $root tests cases levels] $cases

proc written {skip {netlist cells.spice}} {
    global cases out
    set path [file join $out levels.spice]
    file delete $path
    levels::write $cases [file join $cases $netlist] $path $skip
    return [levels::read_file $path]
}

test names-case {subcircuit names are found in any case} -body {
    levels::subckt_names ".SUBCKT Core a b\n.ends\n.subckt second a\n"
} -result {core second}

test drawn-left-out {a level that the cell netlist holds is left out} -body {
    set text [written {}]
    list [regexp {subckt core} $text] [regexp {subckt second} $text] [regexp {subckt top} $text]
} -result {0 1 1}

test drawn-kept {a level is kept when the netlist lacks it} -setup {
    makeFile "* empty\n" empty.spice $cases
} -body {
    regexp {subckt core} [written {} empty.spice]
} -cleanup {
    removeFile empty.spice $cases
} -result 1

test skip {a skipped level is left out} -body {
    regexp {subckt second} [written {second.spice}]
} -result 0

test image-link {the logic image is named by its link} -body {
    set text [written {}]
    list [regexp {"\./trim_search\.vvp"} $text] [regexp {\$ROOT} $text]
} -result {1 0}

test image-twice {a wrapper naming the image twice fails} -setup {
    set wrapper [file join $cases spice trim_logic.spice]
    set saved [levels::read_file $wrapper]
    levels::write_file $wrapper "$saved$saved"
} -body {
    written {}
} -cleanup {
    levels::write_file $wrapper $saved
} -returnCodes error -result {spice/trim_logic.spice names the logic image 2 times, not once}

test missing-level {a missing included level fails} -setup {
    set level [file join $cases spice abetrim.spice]
    set saved [levels::read_file $level]
    levels::write_file $level "$saved.include spice/absent.spice\n"
} -body {
    written {}
} -cleanup {
    levels::write_file $level $saved
} -returnCodes error -match glob -result {couldn't open*absent.spice*}

test environment-unset {a bench outside signoff fails} -setup {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
} -body {
    levels::environment $root
} -cleanup {
    array set env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set; run the bench through signoff}

test environment-image {a missing logic image fails} -setup {
    set saved [array get env SIGNOFF_*]
    array set env {SIGNOFF_DIR /tmp SIGNOFF_HEADER header.spice SIGNOFF_NETLIST cells.spice}
} -body {
    levels::environment $cases
} -cleanup {
    array unset env SIGNOFF_*
    array set env $saved
} -returnCodes error -match glob -result {*build/logic/trim_search.vvp is missing; run make build}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "levels: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
