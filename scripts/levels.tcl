# Macro levels for command benches

package require Tcl 8.6

namespace eval levels {
    namespace export read_file write_file
}

proc levels::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc levels::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Check what a command bench needs from signoff and the build, and return
# its work folder and the logic image
proc levels::environment {root} {
    global env
    foreach name {DIR HEADER NETLIST} {
        if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
            error "SIGNOFF_$name is not set; run the bench through signoff"
        }
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    set image [file join $root build logic trim_search.vvp]
    if {![file exists $image]} {
        error "$image is missing; run make build"
    }
    return [list $env(SIGNOFF_DIR) $image]
}

# Return the lowercase names of the subcircuits that a netlist defines
proc levels::subckt_names {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# Write the macro level with its included levels in line, so that a deck in
# another folder needs one include. A level whose subcircuits the cell netlist
# already holds (a drawn cell) is left out, and so is every file named in skip.
# The logic image is named by its link in the deck's folder, since ngspice
# hands sim_args to vvp lowercased.
proc levels::write {root netlist path skip} {
    set cells [subckt_names [read_file $netlist]]
    set levels {}
    foreach line [split [read_file [file join $root spice abetrim.spice]] \n] {
        if {![regexp {^\.include\s+(\S+)} $line -> included]} {
            append levels $line \n
            continue
        }
        if {[file tail $included] in $skip} {
            continue
        }
        set text [read_file [file join $root $included]]
        set defined [subckt_names $text]
        set drawn [llength $defined]
        foreach name $defined {
            if {$name ni $cells} {
                set drawn 0
            }
        }
        if {$drawn} {
            continue
        }
        if {[file tail $included] eq "trim_logic.spice"} {
            set count [regsub -all {"\$ROOT/build/logic/trim_search\.vvp"} $text {"./trim_search.vvp"} text]
            if {$count != 1} {
                error "$included names the logic image $count times, not once"
            }
        }
        append levels $text \n
    }
    write_file $path $levels
}
