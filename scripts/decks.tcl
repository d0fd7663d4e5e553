# ngspice decks of the command benches

package require Tcl 8.6

foreach file {levels trim_figures} {
    source [file join [file dirname [file normalize [info script]]] $file.tcl]
}

namespace eval decks {
    # The tester trims at room temperature and the nominal supply
    variable testerTemp 27
    variable testerVdd 1.8
}

interp alias {} decks::read_file {} levels::read_file
interp alias {} decks::write_file {} levels::write_file

# Put the header, the cell netlist, the levels and the parameters under the
# deck's title; levels holds the hand-written levels, so the deck's own
# includes of spice/ are dropped
proc decks::compose {body header netlist levels params} {
    set lines {}
    foreach line [split $body \n] {
        if {![regexp {^\.include\s+"?spice/} $line]} {
            lappend lines $line
        }
    }
    set includes [list ".include \"$netlist\""]
    if {$levels ne ""} {
        lappend includes ".include \"$levels\""
    }
    return [join [list [lindex $lines 0] $header {*}$includes {*}$params {*}[lrange $lines 1 end]] \n]
}

# Keep a deck's lines before its control block
proc decks::circuit {body} {
    set index [string first "\n.control" $body]
    if {$index < 0} {
        return -code error "the deck has no control block"
    }
    return [string range $body 0 $index]
}

# Fail on a line that voids a run
proc decks::check_log {name log} {
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\b|Timestep too small|Unable to open input file|simulation\(s\) aborted} $line]} {
            return -code error "$name: [string trim $line]"
        }
    }
}

# Write a deck into its own folder, with the logic image linked beside it
proc decks::write {work name text image} {
    set folder [file join $work $name]
    file mkdir $folder
    if {$image ne ""} {
        set link [file join $folder trim_search.vvp]
        file delete $link
        file link -symbolic $link $image
    }
    write_file [file join $folder $name.sp] $text
    return $folder
}

# Run decks at once, each in its own folder, echo every log under its name,
# and return the logs; any failure ends with an error naming all of them
proc decks::run {work names} {
    set here [pwd]
    set runs {}
    foreach name $names {
        cd [file join $work $name]
        puts "== ngspice $name"
        if {[catch {open |[list ngspice -b -o $name.log $name.sp >& $name.out] w} channel]} {
            cd $here
            return -code error "ngspice $name did not start: $channel"
        }
        lappend runs $name $channel
    }
    cd $here

    set failed {}
    foreach {name channel} $runs {
        if {[catch {close $channel} message]} {
            lappend failed "ngspice $name failed: $message"
        }
    }

    set logs [dict create]
    foreach name $names {
        set path [file join $work $name $name.log]
        if {![file exists $path]} {
            lappend failed "$name: no log"
            continue
        }
        set log [read_file $path]
        foreach line [split $log \n] {
            puts "$name| $line"
        }
        if {[catch {check_log $name $log} message]} {
            lappend failed $message
        }
        dict set logs $name $log
    }
    if {[llength $failed]} {
        return -code error [join $failed "; "]
    }
    return $logs
}

# Write the macro's levels into the work folder, the full set and the search
# deck's set, which brings its own stand-in for integrator 2
proc decks::levels {root work} {
    global env
    foreach {name skip} {levels.spice {} search_levels.spice {integrator2.spice}} {
        levels::write $root $env(SIGNOFF_NETLIST) [file join $work $name] $skip
    }
}

# Run the production search at the tester's conditions with the corner's process and
# mismatch sample, and return the code the tester read
proc decks::search {root work header image} {
    global env
    variable testerTemp
    variable testerVdd
    set body [read_file [file join $root benches trim_search.sp]]
    write $work search [compose $body [trimfig::header_at $header $testerTemp $testerVdd] $env(SIGNOFF_NETLIST) \
        [file join $work search_levels.spice] {}] $image
    set log [dict get [run $work search] search]
    set code [trimfig::code_value [trimfig::figure $log trim_code]]
    if {[trimfig::figure $log done_read] < 0.5} {
        return -code error "trim_done was low when the tester read the code"
    }
    return $code
}

# Check the environment and the logic image, write the levels and run the
# search, and return the work folder, the image, the header and the code
proc decks::start {root} {
    global env
    lassign [levels::environment $root] work image
    levels $root $work
    set header [read_file $env(SIGNOFF_HEADER)]
    if {[catch {search $root $work $header $image} code]} {
        return -code error "search: $code"
    }
    return [list $work $image $header $code]
}

# Convert DC inputs, in FS, on the whole macro with the code on the static
# pins, one modulator deck an input, all at once; return their logs
proc decks::convert {root work header image code inputs} {
    global env
    set body [read_file [file join $root benches modulator.sp]]
    foreach {name input} $inputs {
        write $work $name [compose $body $header $env(SIGNOFF_NETLIST) [file join $work levels.spice] \
            [list {*}[code_params $code] ".param dc_input=$input"]] $image
    }
    return [run $work [dict keys $inputs]]
}

# Lines that set a trim code, one a bit, most significant first; the
# pattern takes the bit's number and its value
proc decks::code_lines {code pattern} {
    set lines {}
    set bit 0
    foreach value [trimfig::code_bits $code] {
        lappend lines [format $pattern [incr bit] $value]
    }
    return $lines
}

# Static-pin parameters of a trim code
proc decks::code_params {code} {
    return [code_lines $code ".param code_b%d=%s"]
}
