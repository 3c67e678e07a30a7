# OTA layout

# Magic exits with 0 after an error in a script, so source this one inside a catch
# and exit with 1, and leave no GDS behind from an earlier run.
if {![info exists layout_running]} {
    set layout_running 1
    file delete -force build/ota.gds
    if {[catch {source [info script]} problem]} {
        puts stderr "[info script]: $problem"
        exit 1
    }
    quit -noprompt
}

# Device sizes from circuits/ota.sp: total width, length, fingers
set size {
    unit    {4    20  1}
    rtop    {0.5  20  1}
    rn      {2    8   1}
    rp      {4    7   1}
    degen   {35   11  5}
    pair    {42.5 7   5}
    mirup   {340  1.5 40}
    mirin   {512  3   64}
    mirout  {256  3   32}
    foldst  {4.5  20  1}
    foldup  {4    3   1}
}
# unit: xbias1 to 12, xtail[abcd]1 to 3
# rtop: xrtop                 rn: xrn, xrs               rp: xrp
# degen: xdegen[ab][12]       pair: xpair[ab]
# mirup: xmir[ab]_inup, xmir[ab]_outup
# mirin: xmir[ab]_in          mirout: xmir[ab]_out1 to _out4
# foldst: xfoldin1 to 8, xfoldout1 to 8
# foldup: xfoldin_up, xfoldout_up

# Rows of each NMOS mirror's lower array (a multiple of four)
set mirror_rows 4

# Ports first in the bus order at the left edge
set bus_order {vdd vss inp inn out ib}

# geometry helpers
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc via {kind x y} {
    set half [expr {$kind eq "via1" ? 0.13 : 0.14}]
    box values [on_grid [expr {$x - $half}]]um [on_grid [expr {$y - $half}]]um \
        [on_grid [expr {$x + $half}]]um [on_grid [expr {$y + $half}]]um
    sky130::${kind}_draw
}

proc width_of {nf l} {
    return [expr {$nf * ($l + 0.29) + 0.29}]
}

# Finger width on the 0.01 um grid, so that the generator's half widths stay on grid
proc finger {group {share 1}} {
    global size
    lassign [dict get $size $group] w l nf
    return [list [expr {round(100.0 * $w / $nf / $share) / 100.0}] $l $nf]
}

# draw each device shape once, in a cell of its own
proc device_cell {type wf l nf} {
    global drawn
    set name [string map {. p} ota_${type}_${wf}_${l}_${nf}]
    if {![info exists drawn($name)]} {
        load $name -silent
        box values 0 0 0 0
        set device sky130_fd_pr__${type}_01v8_lvt
        set params [dict merge [sky130::${device}_defaults] \
            [dict create w $wf l $l nf $nf guard 0 botc 0]]
        sky130::${device}_draw $params
        load ota -silent
        set drawn($name) 1
    }
    return $name
}

# track requests, drawn with the buses at the end
set tracks {}
proc track {net y xmax} {
    global tracks
    lappend tracks [list $net $y $xmax]
}

proc track_ys {nets low high} {
    set count [llength $nets]
    if {$count == 1} {
        return [list [on_grid [expr {($low + $high) / 2}]]]
    }
    set pitch [expr {min(0.8, ($high - $low) / ($count - 1))}]
    if {$pitch < 0.5} {
        error "no room for $count tracks between $low and $high"
    }
    set start [expr {($low + $high) / 2 + $pitch * ($count - 1) / 2}]
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        lappend ys [on_grid [expr {$start - $i * $pitch}]]
    }
    return $ys
}

proc unique {items} {
    set seen {}
    foreach item $items {
        if {[lsearch -exact $seen $item] < 0} {lappend seen $item}
    }
    return $seen
}

# segments, with the net of each diffusion column from left to right
proc segment {type group nf d s g {share 1}} {
    lassign [finger $group $share] wf l full
    if {$nf eq ""} {set nf $full}
    set terminals {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend terminals [expr {$k % 2 ? $s : $d}]
    }
    return [dict create type $type wf $wf l $l nf $nf g $g terminals $terminals dummy 0]
}

# A series stack drawn as one device with a finger per stack member. Its inner
# diffusions are the stack nodes, so they get no track.
proc chain {type group nodes g} {
    set count [expr {[llength $nodes] - 1}]
    set chain [segment $type $group $count [lindex $nodes 0] [lindex $nodes end] $g]
    dict set chain terminals [list [lindex $nodes 0] {*}[lrepeat [expr {$count - 1}] ""] [lindex $nodes end]]
    return $chain
}

proc dummy {type group net} {
    set dummy [segment $type $group 1 $net $net $net]
    dict set dummy dummy 1
    return $dummy
}

# place segments left to right from x = 0, 0.3 um apart
proc pack {segments} {
    set x 0
    set packed {}
    foreach segment $segments {
        dict set segment x $x
        lappend packed $segment
        set x [expr {$x + [width_of [dict get $segment nf] [dict get $segment l]] + 0.3}]
    }
    return $packed
}

proc row_width {rows} {
    set width 0
    foreach row $rows {
        set last [lindex $row end]
        set right [expr {[dict get $last x] + [width_of [dict get $last nf] [dict get $last l]]}]
        set width [expr {max($width, $right)}]
    }
    return $width
}

# one row of devices with their diffusion tops at ytop
set gate_contact(nfet) 0.275
set gate_contact(pfet) 0.32
proc device_row {ytop segments} {
    global gate_contact

    # place the devices and list their columns
    set wmax [tcl::mathfunc::max {*}[lmap segment $segments {dict get $segment wf}]]
    set columns {}
    set gates {}
    foreach segment $segments {
        dict with segment {
            set pitch [expr {$l + 0.29}]
            set width [width_of $nf $l]
            box values 0 0 0 0
            getcell [device_cell $type $wf $l $nf] child 0 0 \
                parent [on_grid [expr {$x + $width / 2}]]um [on_grid [expr {$ytop - $wf / 2}]]um
            set gc $gate_contact($type)
            if {$dummy} {
                # short the dummy's drain, source and gate in metal 1
                rect m1 [expr {$x + 0.03}] [expr {$ytop - $wf}] \
                    [expr {$x + $width - 0.03}] [expr {$ytop + $gc + 0.115}]
                lappend columns [list [expr {$x + 0.145}] $g]
                continue
            }
            set k 0
            foreach net $terminals {
                set xcolumn [expr {$x + 0.145 + $k * $pitch}]
                incr k
                if {$net eq ""} continue
                lappend columns [list $xcolumn $net]

                # Run the columns of a device narrower than its row down to the row's tracks
                if {$wf < $wmax} {
                    rect m1 [expr {$xcolumn - 0.115}] [expr {$ytop - $wmax + 0.05}] \
                        [expr {$xcolumn + 0.115}] [expr {$ytop - $wf / 2}]
                }
            }
            lappend gates [list $x $width $pitch]
            set gate $g
        }
    }

    # source and drain tracks
    set nets [unique [lmap column $columns {lindex $column 1}]]
    set ys [track_ys $nets [expr {$ytop - $wmax + 0.2}] [expr {$ytop - 0.3}]]
    foreach net $nets y $ys {
        set yof($net) $y
        set xmax($net) 0
    }
    foreach column $columns {
        lassign $column x net
        via via1 $x $yof($net)
        set xmax($net) [expr {max($xmax($net), $x)}]
    }
    foreach net $nets {
        track $net $yof($net) $xmax($net)
    }

    # Strap each device's gate contacts on its own, because a dummy may stand
    # between two devices, and join the straps on one track
    set ygate [expr {$ytop + $gc}]
    set xgate 0
    foreach placed $gates {
        lassign $placed x width pitch
        rect m1 [expr {$x + 0.31}] [expr {$ygate - 0.115}] [expr {$x + $width - 0.31}] [expr {$ygate + 0.115}]
        set xvia [expr {$x + 0.145 + $pitch / 2}]
        via via1 $xvia $ygate
        set xgate [expr {max($xgate, $xvia)}]
    }
    track $gate $ygate $xgate
    return [expr {$ygate + 0.18}]
}

# One row of taps from ybottom. Segments are {kind x1 x2 net how}, kind p or n.
# A tap reaches its bus on the row's track for its net, or with how = strap only
# through a metal 3 strap at x1 + 0.5 that joins the taps of its well.
set straps {}
proc tap_row {ybottom segments} {
    global straps
    set nets {}
    set strapped 0
    foreach segment $segments {
        if {[lindex $segment 4] eq "strap"} {
            set strapped 1
        } else {
            lappend nets [lindex $segment 3]
        }
    }
    set nets [unique $nets]
    set slots [expr {$strapped ? [concat $nets strap] : $nets}]
    set half [expr {[llength $slots] > 1 ? 0.7 : 0.4}]
    set yc [expr {$ybottom + $half}]
    set ys [track_ys $slots [expr {$yc - $half + 0.25}] [expr {$yc + $half - 0.25}]]
    foreach net $slots y $ys {
        set yof($net) $y
        set xmax($net) 0
    }
    foreach segment $segments {
        lassign $segment kind x1 x2 net how
        set y1 [expr {$yc - $half}]
        set y2 [expr {$yc + $half}]
        rect ${kind}sd $x1 $y1 $x2 $y2
        set cx1 [expr {$x1 + 0.12}]
        set cx2 [expr {$x2 - 0.12}]
        set cy1 [expr {$y1 + 0.12}]
        set cy2 [expr {$y2 - 0.12}]
        rect ${kind}sc $cx1 $cy1 $cx2 $cy2
        rect li [expr {$cx1 - 0.08}] $cy1 [expr {$cx2 + 0.08}] $cy2
        rect mcon $cx1 $cy1 $cx2 $cy2
        rect m1 [expr {$cx1 - 0.06}] [expr {$cy1 - 0.03}] [expr {$cx2 + 0.06}] [expr {$cy2 + 0.03}]
        set xvia [expr {$x1 + 0.5}]
        if {$how eq "strap"} {
            via via1 $xvia $yof(strap)
            via via2 $xvia $yof(strap)
            lappend straps [list $xvia $yof(strap)]
            continue
        }
        via via1 $xvia $yof($net)
        if {$how eq "joined"} {
            via via2 $xvia $yof($net)
            lappend straps [list $xvia $yof($net)]
        }
        set xmax($net) [expr {max($xmax($net), $xvia)}]
    }
    foreach net $nets {
        track $net $yof($net) $xmax($net)
    }
    return [expr {$yc + $half}]
}

# Stack rows upwards from y with taps between them, and return the top of the last taps.
# The taps are one list for every tap row, or one list for each.
proc stack {rows taps {each 0}} {
    global y
    set count 0
    set y [expr {[tap_row $y [expr {$each ? [lindex $taps 0] : $taps}]] + 0.45}]
    foreach row $rows {
        incr count
        set wmax [tcl::mathfunc::max {*}[lmap segment $row {dict get $segment wf}]]
        set y [expr {[device_row [expr {$y + 0.13 + $wmax}] $row] + 0.45}]
        set y [expr {[tap_row $y [expr {$each ? [lindex $taps $count] : $taps}]] + 0.45}]
    }
    return [expr {$y - 0.45}]
}

# Each row holds two input and four output segments, and the output pairs
# go ABBA over the rows, so the input and every series device share a centroid.
proc lower_mirror {side} {
    global size mirror_rows y
    set nf_in [lindex [dict get $size mirin] 2]
    set nf_out [lindex [dict get $size mirout] 2]
    set units [expr {$nf_in / (2 * $mirror_rows)}]
    if {$units * 2 * $mirror_rows != $nf_in || $units * $mirror_rows != $nf_out || $mirror_rows % 4} {
        error "$mirror_rows rows do not divide mirror arrays of $nf_in and $nf_out fingers"
    }
    set gate d$side
    set stack [list vss mir${side}_1 mir${side}_2 mir${side}_3 y$side]
    set input [segment nfet mirin $units x$side vss $gate]
    set end [dummy nfet mirin vss]
    set rows {}
    for {set row 0} {$row < $mirror_rows} {incr row} {
        lassign [expr {($row + 1) / 2 % 2 ? {3 4} : {1 2}}] one two
        set outer [segment nfet mirout $units [lindex $stack $one] [lindex $stack $one-1] $gate]
        set inner [segment nfet mirout $units [lindex $stack $two] [lindex $stack $two-1] $gate]
        lappend rows [pack [list $end $outer $input $inner $inner $input $outer $end]]
    }
    set width [row_width $rows]
    stack $rows [list [list p -0.2 [expr {$width + 0.2}] vss]]
}

# The upper self-cascode devices sit in their mirror's own p-well, in deep n-well,
# as two segments each, crossed over two rows, with shared diffusions and no dummies.
proc forward_well {side out} {
    global size y
    set nf [lindex [dict get $size mirup] 2]
    if {$nf % 2} {
        error "the forward-biased arrays need an even finger count"
    }
    set gate d$side
    set input [segment nfet mirup [expr {$nf / 2}] $gate x$side $gate]
    set output [segment nfet mirup [expr {$nf / 2}] $out y$side $gate]
    set rows [list [pack [list $input $output]] [pack [list $output $input]]]
    set width [row_width $rows]

    # contents, with the p-well taps on the mirror gate
    set margin 1.8
    set y1 $y
    set y [expr {$y + $margin}]
    set top [stack $rows [list [list p -0.2 [expr {$width + 0.2}] $gate]]]
    set x1 [expr {-0.2 - $margin}]
    set x2 [expr {$width + 0.2 + $margin}]
    set y2 [expr {$top + $margin}]

    # deep n-well with its n-well ring, tied to vdd from the bottom side
    rect pwell [expr {$x1 + 1.1}] [expr {$y1 + 1.1}] [expr {$x2 - 1.1}] [expr {$y2 - 1.1}]
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    sky130::deep_nwell_draw
    rect mcon [expr {$x1 + 1.0}] [expr {$y1 - 0.115}] [expr {$x1 + 4.0}] [expr {$y1 + 0.055}]
    rect m1 [expr {$x1 + 0.94}] [expr {$y1 - 0.145}] [expr {$x1 + 4.06}] [expr {$y1 + 0.085}]
    via via1 [expr {$x1 + 1.2}] [expr {$y1 - 0.03}]
    track vdd [on_grid [expr {$y1 - 0.03}]] [expr {$x1 + 1.2}]
    set y [expr {$y2 + 0.4}]
}

load ota -silent
set y 0

# NMOS mirrors, their p-wells 6.9 um apart
lower_mirror b
set y [expr {$y + 3.0}]
forward_well b fold
set y [expr {$y + 6.5}]
forward_well a out
set y [expr {$y + 3.0}]
lower_mirror a

# gate replica: xrn and xrs side by side in the substrate, sources in the middle
set y [expr {$y + 2.0}]
set end [dummy nfet rn vss]
set rows [list [pack [list $end [segment nfet rn "" rx vss rx] [segment nfet rn "" vss pg rx] $end]]]
set width [row_width $rows]
stack $rows [list [list p -0.2 [expr {$width + 0.2}] vss]]

# xrp in an n-well island of its own, tied to rx
set y [expr {$y + 2.0}]
set rows [list [pack [list [segment pfet rp "" rx pg pg]]]]
set width [row_width $rows]
set island_bottom $y
set island_top [stack $rows [list [list n -0.2 [expr {$width + 0.2}] rx]]]
rect nwell -0.6 [expr {$island_bottom - 0.4}] [expr {$width + 0.6}] [expr {$island_top + 0.4}]

# input quad: each side split in halves, in n-well islands ABBA
set y [expr {$y + 2.0}]
lassign [finger degen 2] wf_degen l_degen nf_degen
lassign [finger pair 2] wf_pair l_pair nf_pair
set island [expr {max([width_of $nf_degen $l_degen], [width_of $nf_pair $l_pair])}]
set quad {}
foreach side {a b b a} well {inp inn inn inp} k {0 1 2 3} {
    lappend quad [list $side $well [expr {$k * ($island + 2.8)}]]
}
set rows {}
foreach stage {1 2 3} {
    set row {}
    foreach member $quad {
        lassign $member side well x
        switch $stage {
            1 {set half [segment pfet degen "" degen${side}_1 tail pg 2]}
            2 {set half [segment pfet degen "" s$side degen${side}_1 pg 2]}
            3 {set half [segment pfet pair "" d$side s$side pg 2]}
        }
        set half_width [width_of [dict get $half nf] [dict get $half l]]
        dict set half x [expr {$x + ($island - $half_width) / 2}]
        lappend row $half
    }
    lappend rows $row
}

# Each well's taps are strapped in metal 3. Only the bottom taps carry an inp
# track and only the top ones an inn track, so the two wells never run side by side.
set taps {}
foreach level {0 1 2 3} {
    lappend taps [lmap member $quad {
        lassign $member side well x
        set how strap
        if {($level == 0 && $well eq "inp") || ($level == 3 && $well eq "inn")} {
            set how joined
        }
        list n [expr {$x - 0.2}] [expr {$x + $island + 0.2}] $well $how
    }]
}
set quad_bottom $y
set quad_top [stack $rows $taps 1]
foreach member $quad {
    lassign $member side well x
    rect nwell [expr {$x - 0.6}] [expr {$quad_bottom - 0.4}] [expr {$x + $island + 0.6}] [expr {$quad_top + 0.4}]
}

# vdd well: the ib diode stack in four pieces of three, each beside one tail stack,
# ABBA over four rows so that the diode and the tail share a centroid
set y [expr {$quad_top + 2.4}]
set diode vdd
for {set k 1} {$k <= 11} {incr k} {
    lappend diode bias_$k
}
lappend diode ib
set end [dummy pfet unit vdd]
set rows {}
foreach piece {0 1 2 3} name {a b c d} {
    set diode_piece [chain pfet unit [lrange $diode [expr {3 * $piece}] [expr {3 * $piece + 3}]] ib]
    set tail_stack [chain pfet unit [list vdd tail${name}_1 tail${name}_2 tail] ib]
    if {$piece == 1 || $piece == 2} {
        set row [list $end $tail_stack $diode_piece $end]
    } else {
        set row [list $end $diode_piece $tail_stack $end]
    }
    lappend rows $row
}

# xrtop outside the dummies of the first row
lset rows 0 end+1 [segment pfet rtop "" rx vdd ib]
set rows [lmap row $rows {pack $row}]

# fold stacks in pairs of members, ABBA over two rows
set fold_in vdd
set fold_out vdd
for {set k 1} {$k <= 7} {incr k} {
    lappend fold_in foldin_$k
    lappend fold_out foldout_$k
}
lappend fold_in fx
lappend fold_out fy
foreach pair {0 1 2 3} {
    set in($pair) [chain pfet foldst [lrange $fold_in [expr {2 * $pair}] [expr {2 * $pair + 2}]] fold]
    set out($pair) [chain pfet foldst [lrange $fold_out [expr {2 * $pair}] [expr {2 * $pair + 2}]] fold]
}
set end [dummy pfet foldst vdd]
lappend rows [pack [list $end $in(0) $out(0) $out(1) $in(1) $end]]
lappend rows [pack [list $end $out(2) $in(2) $in(3) $out(3) $end]]

# fold tops, drains outermost
set end [dummy pfet foldup vdd]
lappend rows [pack [list $end [segment pfet foldup "" fold fx fold] [segment pfet foldup "" fy out fold] $end]]
set width [row_width $rows]
set vdd_bottom $y
set vdd_top [stack $rows [list [list n -0.2 [expr {$width + 0.2}] vdd]]]
rect nwell -0.6 [expr {$vdd_bottom - 0.4}] [expr {$width + 0.6}] [expr {$vdd_top + 0.4}]

# buses at the left edge and the tracks into them
set bus_order [unique [concat $bus_order [lmap request $tracks {lindex $request 0}]]]
set k 0
foreach net $bus_order {
    set bus($net) [expr {-3.0 - $k * 0.8}]
    set low($net) 1e9
    set high($net) -1e9
    incr k
}
foreach request $tracks {
    lassign $request net ytrack xmax
    rect m2 [expr {$bus($net) - 0.2}] [expr {$ytrack - 0.15}] [expr {$xmax + 0.15}] [expr {$ytrack + 0.15}]
    via via2 $bus($net) $ytrack
    set low($net) [expr {min($low($net), $ytrack)}]
    set high($net) [expr {max($high($net), $ytrack)}]
}
foreach net $bus_order {
    rect m3 [expr {$bus($net) - 0.2}] [expr {$low($net) - 0.3}] [expr {$bus($net) + 0.2}] [expr {$high($net) + 0.3}]
}

# well straps
foreach strap $straps {
    lassign $strap x ystrap
    lappend strap_ys($x) $ystrap
}
foreach x [array names strap_ys] {
    rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$strap_ys($x)] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$strap_ys($x)] + 0.2}]
}

# port labels at the bus tops
set index 1
foreach net {vdd vss inp inn out ib} {
    rect m3 [expr {$bus($net) - 0.2}] [expr {$high($net) - 0.3}] [expr {$bus($net) + 0.2}] [expr {$high($net) + 0.3}]
    label $net c metal3
    port make $index
    incr index
}

# write the GDS
select top cell
puts "ota: [expr {[box width] * 0.005}] by [expr {[box height] * 0.005}] um"
file mkdir build
gds write build/ota.gds
quit -noprompt
