# Trim bench figures

package require Tcl 8.6

namespace eval trimfig {}

proc trimfig::fail {message} {
    return -code error -errorcode {TRIMFIG} $message
}

# Return the last value printed as "name = number" in a simulator log
proc trimfig::figure {text name} {
    set value ""
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)" $line -> word]} {
            set value $word
        }
    }
    if {$value eq ""} {
        fail "the log prints no $name"
    }
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        fail "$name is not a number: $value"
    }
    return [expr {double($value)}]
}

# Split a 7-bit trim code into its bits, most significant first
proc trimfig::code_bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 127} {
        fail "trim code $code is not an integer from 0 to 127"
    }
    set bits {}
    for {set weight 64} {$weight >= 1} {set weight [expr {$weight / 2}]} {
        lappend bits [expr {($code / $weight) % 2}]
    }
    return $bits
}

# Read a code printed as a floating-point number
proc trimfig::code_value {number} {
    set code [expr {round($number)}]
    if {abs($number - $code) > 1e-6} {
        fail "trim code $number is not a whole number"
    }
    code_bits $code
    return $code
}

# Input-referred offset of the modulator in mV.
# The resonator adds ratio times the latch threshold, with the opposite sign,
# and samples the OTA offset on the summing node as well.
proc trimfig::input_offset {ota_mv latch_mv ratio} {
    foreach {name value} [list OTA $ota_mv latch $latch_mv ratio $ratio] {
        if {![string is double -strict $value]} {
            fail "$name offset is not a number: $value"
        }
    }
    if {$ratio < 0 || $ratio > 1} {
        fail "resonator ratio $ratio lies outside 0 to 1"
    }
    return [expr {abs($ota_mv * (1.0 + $ratio) - $ratio * $latch_mv)}]
}

# Set the temperature and both supplies of a simulation header
proc trimfig::header_at {text temp vdd} {
    foreach {name pattern replacement} [list \
            .temp {(?m)^\.temp\s+\S+[ \t]*$} ".temp $temp" \
            vdd {(?m)^\.param\s+vdd\s*=\s*\S+[ \t]*$} ".param vdd=$vdd" \
            dvdd {(?m)^\.param\s+dvdd\s*=\s*\S+[ \t]*$} ".param dvdd=$vdd"] {
        if {[regsub -all $pattern $text $replacement text] != 1} {
            fail "the header does not set $name exactly once"
        }
    }
    return $text
}

# Return the body lines of one subcircuit, continuation lines joined
proc trimfig::subckt_lines {text name} {
    set joined [regsub -all {\n\+} $text " "]
    set inside 0
    set found 0
    set lines {}
    foreach line [split $joined \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
            set found 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend lines $line
        }
    }
    if {!$found} {
        fail "the netlist has no subcircuit $name"
    }
    return $lines
}

# Return the capacitor instances of sc1 on its positive side, Cs1 and Cg,
# each as a list of {W L} pairs
proc trimfig::resonator_capacitors {text} {
    set sampling {}
    set resonator {}
    foreach line [subckt_lines $text sc1] {
        if {![regexp -nocase {^x(cs|cg)p\d*\s+\S+\s+\S+\s+(sky130_fd_pr__cap_mim_m3_1)\s+(.*)$} $line -> kind model params]} {
            continue
        }
        if {![regexp -nocase {\mW\s*=\s*([0-9.eE+-]+)} $params -> width] ||
            ![regexp -nocase {\mL\s*=\s*([0-9.eE+-]+)} $params -> length]} {
            fail "a capacitor of sc1 has no W or L: $line"
        }
        if {[string tolower $kind] eq "cs"} {
            lappend sampling [list $width $length]
        } else {
            lappend resonator [list $width $length]
        }
    }
    if {[llength $sampling] == 0 || [llength $resonator] == 0} {
        fail "sc1 holds no Cs1 or no Cg capacitor on its positive side"
    }
    return [list $sampling $resonator]
}
