# Trim core layout

# Device sizes from the leaf schematics (total W, L and fingers)
set pair   {w 64 l 0.35 nf 8}
set tail   {w 120 l 1 nf 20}
set sink   {w 20 l 1 nf 4}
set casn   {w 20 l 0.5 nf 4}
set casp   {w 24 l 0.5 nf 4}
set top    {w 48 l 1 nf 8}
set mirror {w 8 l 1 nf 2}
set source {w 15 l 1 nf 3}
set unit   {w 5 l 0.5}
set invn   {w 0.5 l 0.15}
set invp   {w 1 l 0.15}
set reset  {w 1 l 0.15}
set swn    {w 0.5 l 0.15}
set swp    {w 1 l 0.35}
set cload  {w 16 l 16}
set ccmfb  {w 6 l 6}
set csense {w 5 l 5}

# Each mirror finger is drawn as two halves, so that both devices of a mirror sit common-centroid
set mirror_split 2

# Track, trunk and spacing grid (um)
set pitch 0.8
set gap 0.8
set capgap 2.0
set groupgap 4.0
set margin 1.0
set out build/layout/trimcore.gds

proc p {spec key} { return [dict get $spec $key] }
proc fmt {x} { return [format %.3f $x] }

proc box_um {x0 y0 x1 y1} {
    box values [fmt $x0]um [fmt $y0]um [fmt $x1]um [fmt $y1]um
}

proc rect {layer x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Device records: kit device, finger width, length, strip nets, gate nets
proc device {type w l strips gates} {
    return [dict create type $type w $w l $l strips $strips gates $gates]
}

# Plain multi-finger device; strips alternate drain and source
proc plain {type spec d g s} {
    set nf [p $spec nf]
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} { lappend strips [expr {$j % 2 ? $s : $d}] }
    return [device $type [expr {[p $spec w] / double($nf)}] [p $spec l] $strips [lrepeat $nf $g]]
}

proc single {type spec d g s} {
    return [device $type [p $spec w] [p $spec l] [list $d $s] [list $g]]
}

# Matched pair in one diffusion: end dummies tied to the common net, then
# two-finger groups in the order A B B A A B B A sharing common strips
proc matched {type w l fingers da ga db gb common} {
    set groups [expr {$fingers / 2}]
    set strips [list $common $common]
    set gates [list $common]
    for {set i 0} {$i < 2 * $groups} {incr i} {
        if {(($i + 1) / 2) % 2 == 0} { set d $da; set g $ga } else { set d $db; set g $gb }
        lappend strips $d $common
        lappend gates $g $g
    }
    lappend strips $common
    lappend gates $common
    return [device $type $w $l $strips $gates]
}

proc cap {spec top bottom} {
    return [dict create type cap w [p $spec w] l [p $spec l] top $top bottom $bottom]
}

# Folding nodes: the sinks between the two trim mirrors, each in its own guard ring
set mw [expr {[p $mirror w] / double([p $mirror nf] * $mirror_split)}]
set mf [expr {[p $mirror nf] * $mirror_split}]
set sw [expr {[p $sink w] / double([p $sink nf])}]
set folding_row [list \
    [matched sky130_fd_pr__nfet_01v8 $mw [p $mirror l] $mf outa outa trimp outa vss] | \
    [matched sky130_fd_pr__nfet_01v8 $sw [p $sink l] [expr {2 * [p $sink nf]}] trimp cmfb trimn cmfb vss] | \
    [matched sky130_fd_pr__nfet_01v8 $mw [p $mirror l] $mf trimn outb outb outb vss]]

# NMOS and PMOS rows: NMOS cascodes, then the switches and inverters of both types
set switches {
    1 sp c1 c1b vcm   2 bp c1 c1b vbn   3 sn c1 c1b vcm   4 bn c1 c1b vbn
    5 sp c2 c2b outp  6 bp c2 c2b cmfb  7 sn c2 c2b outn  8 bn c2 c2b cmfb
}
set bits {b1 b2 b3 b4 b5 b6 b7 s8}
set nmos_row [list [single sky130_fd_pr__nfet_01v8 $reset cmfb enb vss] \
    [single sky130_fd_pr__nfet_01v8 $invn enb en vss]]
set pmos_row [list [single sky130_fd_pr__pfet_01v8 $invp enb en vdd]]
foreach {k d gn gp s} $switches {
    lappend nmos_row [single sky130_fd_pr__nfet_01v8_lvt $swn $d $gn $s]
    lappend pmos_row [single sky130_fd_pr__pfet_01v8_lvt $swp $d $gp $s]
    if {$k == 4} {
        lappend nmos_row [plain sky130_fd_pr__nfet_01v8 $casn outn vbnc trimp] \
            [plain sky130_fd_pr__nfet_01v8 $casn outp vbnc trimn]
    }
}
foreach bit $bits {
    lappend nmos_row [single sky130_fd_pr__nfet_01v8 $invn ${bit}_b $bit vss]
    lappend pmos_row [single sky130_fd_pr__pfet_01v8 $invp ${bit}_b $bit vdd]
}

# Supply row: PMOS sources, cascodes, tail and ladder source
set tw [expr {[p $top w] / double([p $top nf])}]
set supply_row [list \
    [plain sky130_fd_pr__pfet_01v8_lvt $source n1 vbl vdd] \
    [plain sky130_fd_pr__pfet_01v8_lvt $casp outn vbpc topn] \
    [matched sky130_fd_pr__pfet_01v8_lvt $tw [p $top l] [p $top nf] topn vbp topp vbp vdd] \
    [plain sky130_fd_pr__pfet_01v8_lvt $casp outp vbpc topp] \
    [plain sky130_fd_pr__pfet_01v8_lvt $tail tail vbp vdd]]

# Input pair in its own well, tied to the tail
set pw [expr {[p $pair w] / double([p $pair nf])}]
set pair_row [list [matched sky130_fd_pr__pfet_01v8_lvt $pw [p $pair l] [p $pair nf] trimp inp trimn inn tail]]

# Ladder sections and tail legs in one row of equal devices, dummies at the ends
proc unit {d g s} { return [single sky130_fd_pr__pfet_01v8_lvt $::unit $d $g $s] }
set ladder_row [list [unit vdd vdd vdd]]
set k 0
foreach bit $bits {
    incr k
    lappend ladder_row [unit f$k vss n$k] [unit outa ${bit}_b m$k] [unit m$k vss f$k] \
        [unit outb $bit m$k] [unit n[expr {$k + 1}] vss n$k]
}
lappend ladder_row [unit ta1 vss n9] [unit tb1 vss n9] [unit ta2 vss ta1] [unit tb2 vss tb1] \
    [unit outa vss ta2] [unit outb vss tb2] [unit vdd vdd vdd]

# MIM capacitors
set cap_row [list [cap $cload outp vss] [cap $ccmfb outp cmfb] [cap $csense sp bp] \
    [cap $csense sn bn] [cap $ccmfb outn cmfb] [cap $cload outn vss]]

# Rows from the bottom: devices, tap ring type and its net (an n-tap ring sits in a well of that net).
# A bar in a row closes one guard ring and opens the next.
set rows [list [list $ladder_row n vdd] [list $folding_row p vss] [list $pair_row n tail] [list $nmos_row p vss] \
    [list $pmos_row n vdd] [list $supply_row n vdd] [list $cap_row {} {}]]

# Differential nets whose tracks get equal spans
set pairs {trimp trimn outa outb outp outn inp inn topn topp sp sn bp bn}

set ports {inp inn outp outn b1 b2 b3 b4 b5 b6 b7 s8 vcm vbp vbpc vbnc vbn vbl c1 c1b c2 c2b en vdd vss}

# Geometry of the kit's generators: a MOS finger pitch is L + 0.29 um with the cell
# centred on its fingers, and a MIM plate is centred 0.73 um left of the cell origin
# with its bottom plate contact 1.4 um right of the plate
proc extent {d} {
    if {[dict get $d type] eq "cap"} {
        set w [dict get $d w]
        return [list [expr {-0.73 - $w / 2.0 - 0.2}] [expr {-0.73 + $w / 2.0 + 1.66}]]
    }
    set l [dict get $d l]
    set nf [llength [dict get $d gates]]
    set half [expr {(($nf - 1) * ($l + 0.29) + $l + 0.58) / 2.0}]
    return [list [expr {-$half}] $half]
}

# Place devices along each row
set rowdata {}
foreach row $rows {
    lassign $row devices ring net
    set x 0.0
    set placed {}
    set height 0.0
    set groups {}
    set start 0.0
    foreach d $devices {
        if {$d eq "|"} {
            lappend groups [list $start [expr {$x - $::gap}]]
            set x [expr {$x - $::gap + $::groupgap}]
            set start $x
            continue
        }
        lassign [extent $d] left right
        set cx [expr {round(($x - $left) * 100) / 100.0}]
        lappend placed [list $cx $d]
        set x [expr {$cx + $right + ([dict get $d type] eq "cap" ? $::capgap : $::gap)}]
        if {[dict get $d type] eq "cap"} {
            set h [expr {[dict get $d l] / 2.0 + 0.2}]
        } else {
            set h [expr {[dict get $d w] / 2.0 + 0.6}]
        }
        if {$h > $height} { set height $h }
    }
    set width [expr {$x - ($ring eq "" ? $::capgap : $::gap)}]
    lappend groups [list $start $width]
    lappend rowdata [list $placed $width $height $ring $net $groups]
}

# List stub terminals (S/D and ring stubs go up, gate stubs go down) and the unused top gate contacts
proc terminals {placed height ring net groups} {
    set up {}
    set down {}
    set tops {}
    foreach item $placed {
        lassign $item cx d
        if {[dict get $d type] eq "cap"} {
            set w [dict get $d w]
            set l [dict get $d l]
            lappend up [list [expr {$cx - 0.73}] [expr {$height - 0.6}] [dict get $d top] cap]
            lappend up [list [expr {$cx - 0.73 + $w / 2.0 + 1.4}] [expr {$height - 0.3}] [dict get $d bottom] cap]
            continue
        }
        set w [dict get $d w]
        set l [dict get $d l]
        set dx [expr {$l + 0.29}]
        set nf [llength [dict get $d gates]]
        set g2pc [expr {[string match *pfet* [dict get $d type]] ? 0.32 : 0.275}]
        set j 0
        foreach s [dict get $d strips] {
            lappend up [list [expr {$cx + ($j - $nf / 2.0) * $dx}] [expr {$w / 2.0 - 0.16}] $s mos]
            incr j
        }
        set k 0
        foreach g [dict get $d gates] {
            set xg [expr {$cx + ($k - ($nf - 1) / 2.0) * $dx}]
            lappend down [list $xg [expr {-$w / 2.0 - $g2pc - 0.045}] $g mos]
            lappend tops [list $xg [expr {$w / 2.0 + $g2pc + 0.045}]]
            incr k
        }
    }
    if {$ring ne ""} {
        foreach group $groups {
            lappend up [list [expr {[lindex $group 0] - $::margin + 0.6}] ring $net ring]
        }
    }
    return [list $up $down $tops]
}

proc nets_of {terms} {
    set nets {}
    foreach t $terms {
        if {[lsearch -exact $nets [lindex $t 2]] < 0} { lappend nets [lindex $t 2] }
    }
    return [lsort $nets]
}

set nrows [llength $rowdata]
set below {}
set above {}
set toppads {}
foreach r $rowdata {
    lassign $r placed width height ring net groups
    lassign [terminals $placed $height $ring $net $groups] up down tops
    lappend above $up
    lappend below $down
    lappend toppads $tops
}

# Stack channels and rows from the bottom, one track for each net in each channel half

set y 0.0
set tracks {}
set rowy {}
for {set c 0} {$c <= $nrows} {incr c} {
    set lower [expr {$c > 0 ? [nets_of [lindex $above [expr {$c - 1}]]] : {}}]
    set upper [expr {$c < $nrows ? [nets_of [lindex $below $c]] : {}}]
    set start $y
    set y [expr {$y + $pitch}]
    set lowy {}
    foreach n $lower { dict set lowy $n $y; set y [expr {$y + $pitch}] }
    set upy {}
    foreach n $upper { dict set upy $n $y; set y [expr {$y + $pitch}] }
    if {$y - $start < 3.0} { set y [expr {$start + 3.0}] }
    lappend tracks [list $lowy $upy]
    if {$c < $nrows} {
        set height [lindex $rowdata $c 2]
        set center [expr {$y + $margin + $height}]
        lappend rowy $center
        set y [expr {$center + $height + $margin}]
    }
}

# Give a trunk on the left to every port and every net that spans channels
set count {}
foreach channel $tracks {
    foreach group $channel {
        foreach n [dict keys $group] { dict incr count $n }
    }
}
set trunks {}
set trunkx [expr {-$margin - 2.0}]
foreach n [lsort [dict keys $count]] {
    if {[dict get $count $n] > 1 || [lsearch -exact $ports $n] >= 0} {
        dict set trunks $n $trunkx
        set trunkx [expr {$trunkx - $pitch}]
    }
}
foreach n $ports {
    if {![dict exists $trunks $n]} { error "port $n has no terminal" }
}

# Draw into a fresh cell
drc off
snap internal
cellname delete trimcore
load trimcore -quiet
box 0 0 0 0

set seen {}
for {set r 0} {$r < $nrows} {incr r} {
    lassign [lindex $rowdata $r] placed width height ring net groups
    set yc [lindex $rowy $r]
    puts "row [expr {$r + 1}]: [llength $placed] cells, width [fmt $width] um"

    # Place the generated devices, one cell for each distinct size
    foreach item $placed {
        lassign $item cx d
        set type [dict get $d type]
        if {$type eq "cap"} {
            set key [list cap [dict get $d w] [dict get $d l]]
            set yd [expr {$yc + $height - [dict get $d l] / 2.0 - 0.2}]
            set parameters [list w [dict get $d w] l [dict get $d l]]
            set gen sky130_fd_pr__cap_mim_m3_1
        } else {
            set key [list $type [dict get $d w] [dict get $d l] [llength [dict get $d gates]]]
            set yd $yc
            set parameters [list w [dict get $d w] l [dict get $d l] nf [llength [dict get $d gates]] guard 0]
            set gen $type
        }
        if {![dict exists $seen $key]} {
            box 0 0 0 0
            magic::gencell sky130::$gen generated {*}$parameters
            dict set seen $key [instance list celldef generated]
            select cell generated
            delete
        }
        box_um $cx $yd $cx $yd
        getcell [dict get $seen $key] child 0 0 parent [fmt $cx]um [fmt $yd]um
    }

    # Widen the unused top gate contacts to the least metal1 area
    foreach pad [lindex $toppads $r] {
        lassign $pad x dy
        set yp [expr {$yc + $dy}]
        rect m1 [expr {$x - 0.13}] [expr {$yp - 0.16}] [expr {$x + 0.13}] [expr {$yp + 0.16}]
    }

    # Draw each tap ring with metal along its top edge, and its well
    foreach group [expr {$ring eq "" ? {} : $groups}] {
        set x0 [expr {[lindex $group 0] - $margin}]
        set x1 [expr {[lindex $group 1] + $margin}]
        set y0 [expr {$yc - $height - $margin / 2.0}]
        set y1 [expr {$yc + $height + $margin / 2.0}]
        box_um $x0 $y0 $x1 $y1
        if {$ring eq "n"} {
            sky130::guard_ring_draw nsc nsd
            rect nwell [expr {$x0 - 0.3}] [expr {$y0 - 0.3}] [expr {$x1 + 0.3}] [expr {$y1 + 0.3}]
        } else {
            sky130::guard_ring_draw psc psd
        }
        rect mcon [expr {$x0 + 0.3}] [expr {$y1 - 0.085}] [expr {$x1 - 0.3}] [expr {$y1 + 0.085}]
        rect m1 [expr {$x0 + 0.24}] [expr {$y1 - 0.115}] [expr {$x1 - 0.24}] [expr {$y1 + 0.115}]
    }
}

# Run a stub from every terminal to its track
set spans {}
for {set r 0} {$r < $nrows} {incr r} {
    lassign [lindex $rowdata $r] placed width height ring net
    set yc [lindex $rowy $r]
    set lowy [lindex $tracks [expr {$r + 1}] 0]
    set upy [lindex $tracks $r 1]
    foreach t [lindex $above $r] {
        lassign $t x dy n kind
        set ty [dict get $lowy $n]
        switch $kind {
            mos {
                set yp [expr {$yc + $dy}]
                via1 $x $yp
                rect m2 [expr {$x - 0.14}] [expr {$yp - 0.16}] [expr {$x + 0.14}] [expr {$ty + 0.185}]
                via2 $x $ty
            }
            ring {
                set yp [expr {$yc + $height + $margin / 2.0}]
                via1 $x $yp
                rect m2 [expr {$x - 0.14}] [expr {$yp - 0.16}] [expr {$x + 0.14}] [expr {$ty + 0.185}]
                via2 $x $ty
            }
            cap {
                set yp [expr {$yc + $dy}]
                rect m4 [expr {$x - 0.2}] [expr {$yp - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
                via3 $x $ty
            }
        }
        dict lappend spans [list [expr {$r + 1}] 0 $n] $x
    }
    foreach t [lindex $below $r] {
        lassign $t x dy n kind
        set ty [dict get $upy $n]
        set yp [expr {$yc + $dy}]
        via1 $x $yp
        rect m2 [expr {$x - 0.14}] [expr {$ty - 0.185}] [expr {$x + 0.14}] [expr {$yp + 0.16}]
        via2 $x $ty
        dict lappend spans [list $r 1 $n] $x
    }
}

# Give both nets of a differential pair the same track span
foreach {a b} $pairs {
    dict for {key xs} $spans {
        lassign $key c side n
        set other [list $c $side $b]
        if {$n ne $a || ![dict exists $spans $other]} continue
        set all [concat $xs [dict get $spans $other]]
        set ends [list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
        dict lappend spans $key {*}$ends
        dict lappend spans $other {*}$ends
    }
}

# Draw the tracks and the trunks, and label the ports
set trunky {}
dict for {key xs} $spans {
    lassign $key c side n
    set ty [dict get [lindex $tracks $c $side] $n]
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    if {[dict exists $trunks $n]} {
        set x0 [dict get $trunks $n]
        via3 $x0 $ty
        dict lappend trunky $n $ty
    }
    if {$x1 - $x0 < 1.0} { set x1 [expr {$x0 + 1.0}] }
    rect m3 [expr {$x0 - 0.25}] [expr {$ty - 0.2}] [expr {$x1 + 0.25}] [expr {$ty + 0.2}]
}

dict for {n x} $trunks {
    set ys [dict get $trunky $n]
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    if {$y1 - $y0 < 1.0} { set y1 [expr {$y0 + 1.0}] }
    rect m4 [expr {$x - 0.2}] [expr {$y0 - 0.25}] [expr {$x + 0.2}] [expr {$y1 + 0.25}]
    if {[lsearch -exact $ports $n] >= 0} {
        box_um [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]
        label $n c metal4
        port make
    }
}

# Write the layout
select top cell
puts "trimcore: [llength [dict keys $trunks]] trunks, [fmt [magic::i2u [box width]]] by [fmt [magic::i2u [box height]]] um"
file mkdir [file dirname $out]
gds write $out
puts "wrote $out"
quit -noprompt
