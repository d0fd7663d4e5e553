# Model parameters from the transistors, and runs of the model

package require Tcl 8.6

namespace eval modelbench {
    # The switched-capacitor CMFB runs for as many clocks as in the loop benches
    variable clocks 40
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

foreach file {decks trim_figures model_figures spectrum} {
    source [file join $modelbench::root scripts $file.tcl]
}

# Control block for an OTA in its loop fixture, parked in the integrating
# phase: clocked run, operating point, loop gain, charge packets each way,
# then .noise. packet is the charge per side in C; select holds the lines
# that set the phase and the code.
proc modelbench::loop_control {cmfb packet select} {
    variable clocks
    set stop [format %.6g [expr {$clocks * 50e-9}]]
    set last [format %.6g [expr {($clocks - 1) * 50e-9}]]
    set current [format %.6g [expr {$packet / 1e-9}]]
    set back [format %.6g [expr {-2.0 * $packet / 1e-9}]]
    set zeros "0 0 20n 0 20.2n 0 21n 0 21.2n 0 170n 0 170.2n 0 171n 0 171.2n 0"
    set packets "0 0 20n 0 20.2n $current 21n $current 21.2n 0 170n 0 170.2n $back 171n $back 171.2n 0"
    return [string map [list @CMFB@ $cmfb @SELECT@ [join $select \n] @STOP@ $stop @LAST@ $last \
            @ZEROS@ $zeros @PACKETS@ $packets] {
* charge packets into the summing nodes, set for the packet run only
istepp 0 injp pwl(@ZEROS@)
istepn injn 0 pwl(@ZEROS@)

.control
set num_threads=1
save outp outn vcm vdd dvdd @CMFB@ sump sumn inp inn
+ vinjp#branch vinjn#branch vsensep#branch vsensen#branch

* integrating phase and code
setplot const
let dvdd_level = @vdvdd[dc]
let dvdd_low = -dvdd_level
@SELECT@

* Run the clocks from the operating point, where the switched-capacitor CMFB
* alone holds the gate, because the inductors keep the currents of that point.
tran 0.5n @STOP@
let cm_offset = (v(outp) + v(outn))/2 - v(vcm)
* average over a whole clock, because the DC sink current follows the mean of cmfb
meas tran cm_clocked avg cm_offset from=@LAST@ to=@STOP@
let cm_settle_v = cm_clocked - cm_offset[0]
print cm_settle_v

* move the operating point to where the clocked run settles, park the CMFB clocks
alter vshift dc = $&cm_settle_v
alter vc2hold dc = $&const.dvdd_level
alter vc2bhold dc = $&const.dvdd_low
op
let output_cm_v = (v(outp) + v(outn))/2
let cm_error_v = output_cm_v - v(vcm)
let input_v = v(inp) - v(inn)
print output_cm_v cm_error_v input_v

* differential loop gain by voltage and current injection
alter vinjp ac = 0.5
alter vinjn ac = -0.5
ac dec 20 1e3 1e10
set voltage_plot = $curplot
alter vinjp ac = 0
alter vinjn ac = 0
alter iinjp ac = 0.5
alter iinjn ac = -0.5
ac dec 20 1e3 1e10
let tv = -({$voltage_plot}.v(sump) - {$voltage_plot}.v(sumn))/({$voltage_plot}.v(inp) - {$voltage_plot}.v(inn))
let ti = (i(vinjp) - i(vinjn))/(i(vsensep) - i(vsensen))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
meas ac ugf when loop_db=0 fall=1
meas ac loop_dc_db find loop_db at=1e3
alter iinjp ac = 0
alter iinjn ac = 0

* charge packets from the operating point, with the clock sources stopped
alter @vc1[pulse] = [ 0 0 1n 0.5n 0.5n 22n 50n ]
alter @vc2[pulse] = [ 0 0 26n 0.5n 0.5n 22n 50n ]
alter @vc1b[pulse] = [ $&const.dvdd_level $&const.dvdd_level 1n 0.5n 0.5n 22n 50n ]
alter @vc2b[pulse] = [ $&const.dvdd_level $&const.dvdd_level 26n 0.5n 0.5n 22n 50n ]
alter @istepp[pwl] = [ @PACKETS@ ]
alter @istepn[pwl] = [ @PACKETS@ ]
tran 0.05n 320n
let vout = v(outp) - v(outn)
let slope = deriv(vout)
meas tran rise_rate max slope from=21.5n to=160n
meas tran fall_rate min slope from=171.5n to=310n
meas tran high_level find vout at=160n
meas tran low_level find vout at=310n

* output noise of the integrating phase; .noise needs the sparse solver
option sparse
delete all
alter vinjp ac = 1
noise v(outp,outn) vinjp dec 20 1e3 1e10
setplot
print onoise_total
.endc
.end
}]
}

# Control block for an OTA's static transfer in its loop fixture, parked in
# the integrating phase as in loop_control: iswing sweeps the differential
# output through the DC return and curve.txt holds output against input
proc modelbench::curve_control {select} {
    return [string map [list @SELECT@ [join $select \n]] {
.control
set num_threads=1
save outp outn inp inn

* integrating phase and code, CMFB clocks parked
setplot const
let dvdd_level = @vdvdd[dc]
let dvdd_low = -dvdd_level
@SELECT@
alter vc2hold dc = $&const.dvdd_level
alter vc2bhold dc = $&const.dvdd_low

* sweep the output with the sparse solver, which the loop benches' operating points need
option sparse
dc iswing -1.5 1.5 0.02
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata curve.txt vout vin
.endc
.end
}]
}

# Code as the seven selector alters of the OTA1 fixture
proc modelbench::code_alters {code} {
    return [decks::code_lines $code "alter vsel%d dc = %s"]
}

# Simulate the blocks at the header's corner and return the model's
# parameters. OTA1 is held at the given code, and its offset there comes
# from the trim core fixture.
proc modelbench::parameters {work header netlist levels code temp vdd} {
    variable root
    set text [decks::read_file $netlist]

    # Capacitors of both integrators, positive side
    set groups [modelfig::capacitor_groups [trimfig::subckt_lines $text sc1] \
        {cs1 {^xcsp\d*$} ci1 {^xcip\d*$} cg {^xcgp$}}]
    dict for {name sizes} [modelfig::capacitor_groups [trimfig::subckt_lines $text sc2] \
            {cs2 {^xcsp\d*$} ci2 {^xcip\d*$} cd2 {^xcdp$}}] {
        dict set groups $name $sizes
    }
    set body [modelfig::capacitance_deck $groups]
    decks::write $work capacitors [decks::compose $body $header $netlist "" {}] ""

    # A drawn trim core is flat, so its inner nets carry the instance path with _
    set select [list "alter vphase1 dc = 0" {*}[code_alters $code]]
    set circuit [decks::circuit [decks::read_file [file join $root benches ota1_loop.sp]]]
    foreach {name control} [list ota1 [loop_control xcore.xota.cmfb 4e-12 $select] ota1_curve [curve_control $select]] {
        set body $circuit$control
        if {"ota1" ni [levels::subckt_names $text]} {
            set body [string map {xcore.xota. xcore.xota_} $body]
        }
        decks::write $work $name [decks::compose $body $header $netlist $levels {}] ""
    }

    set select {"alter vphase1 dc = 0" "alter rpullon = 1e12"}
    set circuit [decks::circuit [decks::read_file [file join $root benches ota2_loop.sp]]]
    foreach {name control} [list ota2 [loop_control xota.cmfb 1e-12 $select] ota2_curve [curve_control $select]] {
        decks::write $work $name [decks::compose $circuit$control $header $netlist $levels {}] ""
    }

    set body [decks::read_file [file join $root benches latch_threshold.sp]]
    decks::write $work latch [decks::compose $body $header $netlist $levels {}] ""

    set params {}
    set bit 0
    foreach value [trimfig::code_bits $code] {
        lappend params ".param code_b[incr bit]=$value"
    }
    set body [decks::read_file [file join $root benches trim_hold.sp]]
    decks::write $work hold [decks::compose $body $header $netlist $levels $params] ""

    set logs [decks::run $work {capacitors ota1 ota2 ota1_curve ota2_curve latch hold}]

    # Latch noise with its inputs at OTA2's output common mode, once OTA2 has given it
    set common [trimfig::figure [dict get $logs ota2] output_cm_v]
    set body [decks::read_file [file join $root benches latch_noise.sp]]
    decks::write $work latch_noise [decks::compose $body $header $netlist $levels \
        [list [format ".param input_cm=%.6g" $common]]] ""
    dict set logs latch_noise [dict get [decks::run $work latch_noise] latch_noise]

    # Read the figures of each deck
    set parameters [dict create]
    set log [dict get $logs capacitors]
    foreach name {cs1 ci1 cg cs2 ci2 cd2} {
        dict set parameters $name [trimfig::figure $log cap_$name]
    }
    dict with parameters {
        set loads [dict create 1 [list $ci1 [expr {$cs1 + $cg}]] 2 [list $ci2 [expr {$cs2 + $cd2}]]]
    }
    foreach stage {1 2} {
        set log [dict get $logs ota$stage]
        set error [trimfig::figure $log cm_error_v]
        if {abs($error) > 0.02} {
            return -code error "ota$stage: output common mode at the operating point is $error V from vcm"
        }
        set settle [trimfig::figure $log cm_settle_v]
        if {abs($settle) > 0.02} {
            return -code error "ota$stage: output common mode in the clocked run settles $settle V from the operating point"
        }
        lassign [dict get $loads $stage] integrating others
        dict set parameters gain$stage [modelfig::ota_gain [trimfig::figure $log loop_dc_db] $integrating $others]
        dict set parameters tau$stage [modelfig::time_constant [trimfig::figure $log ugf]]
        dict set parameters slew$stage [expr {min([trimfig::figure $log rise_rate], -[trimfig::figure $log fall_rate])}]
        dict set parameters swing$stage [expr {min([trimfig::figure $log high_level], -[trimfig::figure $log low_level])}]
        dict set noise ota$stage [trimfig::figure $log onoise_total]
    }

    # Write each OTA's static transfer, its offset taken out, for the model
    set curves [dict create]
    foreach stage {1 2} {
        set curve [modelfig::read_transfer [file join $work ota${stage}_curve curve.txt]]
        set path [file join $work ota${stage}_curve.txt]
        modelfig::write_curve $path $curve
        dict set curves curve$stage $path
        puts "ota$stage static transfer ($path): [llength $curve] points from\
            [format %.4g [lindex $curve 0 0]] V to [format %.4g [lindex $curve end 0]] V at the output"
        foreach {suffix level} {0v 0.0 0v25 0.25 0v5 0.5} {
            puts [format "ota%d_gain_%s = %.4g" $stage $suffix [modelfig::worst_gain $curve $level]]
        }
    }

    dict set parameters vos1 [expr {[trimfig::figure [dict get $logs hold] ota_offset_mv] / 1000.0}]
    dict set parameters vos2 [expr {-[trimfig::figure [dict get $logs ota2] input_v]}]
    set log [dict get $logs latch]
    dict set parameters latch_vos [expr {[trimfig::figure $log latch_threshold_mv] / 1000.0}]
    dict set parameters latch_hyst [expr {[trimfig::figure $log latch_hysteresis_mv] / 1000.0}]
    dict set parameters vref $vdd
    dict with parameters {
        dict set parameters noise1 [modelfig::input_noise $cs1 $ci1 $cg [dict get $noise ota1] $temp]
    }
    set log [dict get $logs latch_noise]
    set core [modelfig::core_noise [expr {[trimfig::figure $log core_gm_integral_ff] * 1e-15}] $temp]
    set output [expr {[trimfig::figure $log preamp_noise_uv] * 1e-6}]
    set gain [trimfig::figure $log preamp_gain]
    dict set parameters noise_latch [modelfig::latch_noise $output $core $gain]
    puts [format "latch noise at its inputs (.noise estimate): preamplifier %.4g uV, core %.4g uV, gain %.4g" \
        [expr {1e6 * $output / $gain}] [expr {1e6 * $core / $gain}] $gain]
    return [dict merge $parameters $curves]
}

# Compile the model and its testbench into the work folder
proc modelbench::compile {work} {
    variable root
    set image [file join $work model.vvp]
    puts "== iverilog model"
    exec iverilog -g2012 -o $image [file join $root model abetrim.sv] [file join $root model abetrim_model_tb.sv]
    return $image
}

# Run the model with its parameters and return the bitstream as +-1 values.
# The curves in the parameters (curve1, curve2) go to the model as files;
# without them the model takes each OTA as its DC gain alone.
proc modelbench::run_model {work image name parameters args} {
    set out [file join $work $name.txt]
    file delete $out
    puts "== model $name"
    set log [exec vvp -n $image +out=$out {*}[modelfig::plusargs $parameters] {*}$args]
    puts $log
    return [spectrum::read_record $out]
}

# Simulate the blocks, write the parameters to parameters.txt and print them.
# The parameters hold the paths of the OTAs' static transfer curves as curve1
# and curve2, which modelfig::plusargs passes on; remove both keys to run the
# linear model.
proc modelbench::measure {work code} {
    global env
    set header [decks::read_file $env(SIGNOFF_HEADER)]
    set parameters [parameters $work $header $env(SIGNOFF_NETLIST) [file join $work levels.spice] \
        $code $env(SIGNOFF_TEMP) $env(SIGNOFF_VDD)]
    set lines {}
    dict for {name value} $parameters {
        if {$name in {curve1 curve2}} {
            lappend lines "$name $value"
        } else {
            lappend lines [format "%s %.9g" $name $value]
        }
    }
    decks::write_file [file join $work parameters.txt] "[join $lines \n]\n"
    puts "model parameters (parameters.txt):"
    puts [join $lines \n]
    return $parameters
}
