#!/usr/bin/env tclsh
# Trim search flow

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Work in the signoff run folder when there is one
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file normalize build/flow]
}
set orfs [file join $work orfs]
set results [file join $orfs results sky130hd trim_search base]
set reports [file join $orfs reports sky130hd trim_search base]

# Stop with status 2 whenever a figure cannot be measured
proc give_up {message} {
    puts stderr "flow cannot run: $message"
    exit 2
}

# Check the tools and the kit
foreach tool {make yosys openroad sta} {
    if {[auto_execok $tool] eq ""} {
        give_up "$tool is not installed"
    }
}
foreach variable {FLOW_HOME PDK_ROOT} {
    if {![info exists env($variable)] || ![file isdirectory $env($variable)]} {
        give_up "$variable is not set"
    }
}

# Find the Liberty of each timing corner
set liberty_folder [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
array set liberty [list \
    slow [file join $liberty_folder sky130_fd_sc_hd__ss_100C_1v60.lib] \
    fast [file join $liberty_folder sky130_fd_sc_hd__ff_n40C_1v95.lib]]
foreach corner {slow fast} {
    if {![file exists $liberty($corner)]} {
        give_up "no $corner Liberty at $liberty($corner)"
    }
}

# Start from an empty work folder
# Yosys's abc can hang with a long TMPDIR when TERM is unset or dumb.
file delete -force $orfs
file mkdir $orfs
set env(TMPDIR) /tmp
set started [clock seconds]

# Run the stock flow, logging every line and echoing its stages
set log_name [file join $work flow.log]
set log [open $log_name w]
set command [list make -C $env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$orfs NUM_CORES=2 finish]
puts "run the flow in $orfs"
set channel [open |[concat $command {2>@1}] r]
while {[gets $channel line] >= 0} {
    puts $log $line
    if {[regexp {^Running (\S+), stage (\S+)} $line -> script step]} {
        puts "  $step"
        flush stdout
    }
}
set failed [catch {close $channel} message]
close $log
if {$failed} {
    give_up "the flow failed ($message), see $log_name"
}
puts "flow finished in [expr {[clock seconds] - $started}] s"

foreach file {6_final.odb 6_final.v 6_final.spef} {
    if {![file exists [file join $results $file]]} {
        give_up "$file is missing"
    }
}
if {![file exists [file join $reports 5_route_drc.rpt]]} {
    give_up "5_route_drc.rpt is missing"
}

# Run one tool script in the work folder and return its output
proc run_tool {work tool name script} {
    set file [file join $work $name.tcl]
    set channel [open $file w]
    puts $channel $script
    close $channel
    set failed [catch {exec $tool -no_init -no_splash -exit $file 2>@1} output]
    set channel [open [file join $work $name.log] w]
    puts $channel $output
    close $channel
    if {$failed} {
        give_up "$tool $name failed, see [file join $work $name.log]"
    }
    return $output
}

# Count the route violations and the cells in the final database
set output [run_tool $work openroad count [string map [list @ODB@ [file join $results 6_final.odb]] {
read_db @ODB@
set block [ord::get_db_block]
set category [$block findMarkerCategory DRC]
if {$category eq "NULL"} {
    puts "the final database holds no DRC markers"
    exit 1
}
set cells 0
foreach instance [$block getInsts] {
    if {[[$instance getMaster] getType] eq "CORE"} {
        incr cells
    }
}
puts "final_counts [$category getMarkerCount] $cells"
}]]
if {![regexp {final_counts (\d+) (\d+)} $output -> violations cells]} {
    give_up "no route violation count in the final database"
}

# Time each corner alone on the routed netlist and its parasitics
set setup_slack ""
set hold_slack ""
foreach corner {slow fast} {
    set output [run_tool $work sta sta_$corner [string map [list \
            @LIBERTY@ $liberty($corner) \
            @NETLIST@ [file join $results 6_final.v] \
            @SPEF@ [file join $results 6_final.spef] \
            @SDC@ [file join $root flow constraint.sdc]] {
read_liberty @LIBERTY@
read_verilog @NETLIST@
link_design trim_search
read_spef @SPEF@
read_sdc @SDC@
set_propagated_clock [all_clocks]
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
puts "setup_check_begin"
check_setup -verbose
puts "setup_check_end"
puts "registers [llength [all_registers -cells]] [llength [all_registers -cells -fall_clock clk]]"
puts "worst_slack [worst_slack -max] [worst_slack -min]"
}]]
    if {![regexp {worst_slack (\S+) (\S+)} $output -> setup hold]
            || ![string is double -strict $setup] || ![string is double -strict $hold]
            || abs($setup) > 1e3 || abs($hold) > 1e3} {
        give_up "no slack at the $corner corner, see [file join $work sta_$corner.log]"
    }
    if {![regexp {setup_check_begin\n(.*)setup_check_end} $output -> problems]} {
        give_up "no constraint check at the $corner corner"
    }
    if {[string trim $problems] ne ""} {
        puts $problems
        give_up "the constraints leave paths out at the $corner corner"
    }
    if {![regexp {registers (\d+) (\d+)} $output -> registers falling]} {
        give_up "no register count at the $corner corner"
    }
    puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
    if {$setup_slack eq "" || $setup < $setup_slack} {
        set setup_slack $setup
    }
    if {$hold_slack eq "" || $hold < $hold_slack} {
        set hold_slack $hold
    }
}
puts "$cells cells, $registers flip-flops ($falling on the falling edge)"

puts "violations = $violations"
puts [format "setup_slack_ns = %.3f" $setup_slack]
puts [format "hold_slack_ns = %.3f" $hold_slack]
puts "done in [expr {[clock seconds] - $started}] s"
