# sizes, in um

# fixed tank mim side, retuned with the schematic's XCFP and XCFN
set fixed_mim 11

# bank columns: bits 0 to 2, r for the range unit; the range unit and bit 0 share the middle pair
set bank_order {dummy 2 r 1 2 0 r 2 1 r 2 dummy}
set unit_mim 10.8

# four-finger snake resistors extract 3.77 um shorter than their fingers' sum,
# so these give 97.2 and 64.2 um for the 97 and 64 um of the schematic
set hold_finger 25.25
set bias_finger 17.0

# gm, magic widths per finger: {w l nf}
# the pairs' fingers are 3 um, because a finger at l 0.15 is contacted at one end only
set pmos_unit {3 0.15 16}
set nmos_unit {3 0.15 8}
set tail_slice {10 0.3 5}
set tail_slices 8
set tail_reference {10 0.3 1}
set boost_unit {10 0.3 5}
set boost_switch_unit {10 0.15 2}
set nbias_p_unit {10 0.3 4}
set nbias_n_unit {6 0.15 1}
set mirror_n_unit {10 0.3 1}
set mirror_p_unit {10 0.3 2}
set tail_p_unit {1 0.3 1}
set nbias_res_length 4
set gate_res_finger 3.45
# the twelve-finger snake extracts 5.1 um short, and the driver's 1.76 um resistor, a width
# the kit's generator does not draw, is a 1.41 and a 0.35 um one in parallel
set delay_res_finger 25.43
set delay1_res_finger 5.95
set coupling_mim 14
set delay_mim 4.3

# mim array pitch of the generator, and the rows of the p and n units
set pitch [expr {$unit_mim + 3.06}]
set row_p 0.0
set row_n -66.0

# helpers

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc centred {x y size} {
    set half [expr {$size / 2.0}]
    box [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
}

# via pads are stretched in y so that they fit on 0.23 um wide device columns
proc mcon {x y} {
    centred $x $y 0.17
    paint mcon
    box grow n 0.06um
    box grow s 0.06um
    box grow e 0.03um
    box grow w 0.03um
    paint m1
}

proc via1 {x y} {
    centred $x $y 0.26
    paint via1
    box grow n 0.05um
    box grow s 0.05um
    paint m1
    paint m2
}

proc via2 {x y} {
    centred $x $y 0.28
    sky130::via2_draw
}

proc via3 {x y} {
    centred $x $y 0.32
    sky130::via3_draw
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {via$level $x $y}
    if {$from <= 2 && $to >= 4} {
        centred $x $y 0.5
        paint m3
    }
}

# vertical met3 trunks: each tap adds a via2 and the trunk spans its taps
proc tap {key x y} {
    global trunk_x trunk_y
    via2 $x $y
    set trunk_x($key) $x
    lappend trunk_y($key) $y
}

proc trunks {} {
    global trunk_x trunk_y
    foreach key [array names trunk_x] {
        set ys [lsort -real $trunk_y($key)]
        vwire m3 $trunk_x($key) [lindex $ys 0] [lindex $ys end]
    }
}

proc place {cell name x y {orient ""}} {
    if {$orient eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    identify $name
}

proc label_port {name layer x y index} {
    centred $x $y 0.3
    label $name c $layer
    port make $index
}

# generated mos cell with both gate pads, and its geometry from the generator's rules
proc fet {type w l nf} {
    global geometry
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l $l nf $nf guard 1 viagb 100]
    set alternate [expr {$l < 0.26 && $nf > 1}]
    set pitch [expr {$alternate ? $l + 0.33 : $l + 0.29}]
    set edge [expr {$type eq "nfet" ? 0.78 : 0.835}]
    set pad [expr {$w / 2.0 + ($type eq "nfet" ? 0.275 : 0.32)}]
    set half_h [expr {$w / 2.0 + ($type eq "nfet" ? 0.995 : 1.095)}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {lappend columns [expr {($i - $nf / 2.0) * $pitch}]}
    set top {}
    set bottom {}
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {($k - ($nf - 1) / 2.0) * $pitch}]
        if {!$alternate || $k % 2 == 1} {lappend top $gx}
        if {!$alternate || $k % 2 == 0} {lappend bottom $gx}
    }
    set geometry($cell) [dict create w $w columns $columns top $top bottom $bottom pad $pad \
        half_w [expr {[lindex $columns end] + $edge}] half_h $half_h]
    return $cell
}

# strap one terminal on met2 from start to a trunk {key x}; an empty key draws the strap alone
proc strap {trunk start y} {
    if {$trunk eq ""} return
    lassign $trunk key x
    hwire m2 $x $start $y
    if {$key eq "tank"} {
        tank_tap $x $y
    } elseif {$key ne ""} {
        tap $key $x $y
    }
}

# mos device: gate pads joined by two lines and a joiner left of the guard ring,
# sources on the even columns, drains on the odd ones; each net is a trunk or empty
# dir -1 straps to the left, 1 to the right; tracks are the drain and source strap offsets
proc device {cell name x y gate drain source bulk {dir -1} {track ""} {gate_line top} {overlay ""}} {
    global geometry
    set g $geometry($cell)
    dict with g {}
    place $cell $name $x $y
    if {$track eq ""} {set track [expr {max(0.25, min(1.0, $w / 4.0))}]}
    set join [expr {$x - $half_w - 0.35}]
    set top_y [expr {$y + $pad}]
    set bottom_y [expr {$y - $pad}]
    hwire m1 [expr {$join - 0.15}] [expr {$x + [lindex $top end] + 0.145}] $top_y 0.23
    hwire m1 [expr {$join - 0.15}] [expr {$x + [lindex $bottom end] + 0.145}] $bottom_y 0.23
    vwire m1 $join [expr {$bottom_y - 0.115}] [expr {$top_y + 0.115}]
    set gate_y [expr {$gate_line eq "top" ? $top_y : $bottom_y}]
    if {$gate ne ""} {
        via1 $join $gate_y
        strap $gate $join $gate_y
    }
    foreach {net parity offset} [list $source 0 [expr {-$track}] $drain 1 $track] {
        if {$net eq ""} continue
        set ys [expr {$y + $offset}]
        set picked {}
        for {set i $parity} {$i < [llength $columns]} {incr i 2} {lappend picked [expr {$x + [lindex $columns $i]}]}
        foreach cx $picked {via1 $cx $ys}
        set start [expr {$dir < 0 ? [lindex $picked end] : [lindex $picked 0]}]
        hwire m2 [lindex $picked 0] [lindex $picked end] $ys
        strap $net $start $ys
        if {$overlay ne ""} {overlay_strap [lindex $picked 0] [expr {min($overlay, [lindex $net 1] - 0.6)}] $ys}
    }
    if {$bulk ne ""} {
        set by [expr {$y - $half_h + 0.21}]
        set bx [expr {$x + $dir * ($half_w - 0.45)}]
        via1 $bx $by
        strap $bulk $bx $by
    }
    return [list $half_w $half_h]
}

# met3 laid over a met2 strap up to the trunk field, joined by via2 between the columns
proc overlay_strap {left right y} {
    hwire m3 [expr {$left - 0.2}] [expr {$right + 0.2}] $y 0.3
    for {set x [expr {$left + 0.48}]} {$x <= $right} {set x [expr {$x + 0.96}]} {via2 $x $y}
}

# poly resistors: a straight one has met1 on both ends, a four-finger snake has its
# two ends on li at the bottom and its guard ring met1 on the left, tapped at the top
proc resistor {width l {snake 0}} {
    global geometry
    if {$snake} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$width \
            l $l nx $snake snake 1 viagl 100]
        set ends [expr {($snake - 1) * 0.415}]
        set geometry($cell) [dict create snake 1 l $l half_h [expr {$l / 2.0 + 0.775}] \
            half_w [expr {$ends + 0.95}] ends $ends]
    } else {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$width l $l viagb 100]
        set half_w [expr {$width eq "0p35" ? 0.95 : 1.48}]
        set geometry($cell) [dict create snake 0 l $l half_h [expr {$l / 2.0 + 2.855}] half_w $half_w]
    }
    return $cell
}

proc res {cell name x y first second bulk} {
    global geometry
    set g $geometry($cell)
    dict with g {}
    place $cell $name $x $y
    if {$snake} {
        set low [expr {$y - $l / 2.0}]
        foreach {net tx ty} [list $first [expr {$x - $ends}] [expr {$low + 0.5}] \
                $second [expr {$x + $ends}] [expr {$low + 1.65}]] {
            mcon $tx $ty
            via1 $tx $ty
            strap $net $tx $ty
        }
        set bx [expr {$x - $half_w + 0.21}]
        set by [expr {$y + $half_h - 0.6}]
        via1 $bx $by
        strap $bulk $bx $by
    } else {
        set end [expr {$l / 2.0 + 1.0}]
        via1 $x [expr {$y + $end}]
        strap $first $x [expr {$y + $end}]
        via1 $x [expr {$y - $end}]
        strap $second $x [expr {$y - $end}]
        set by [expr {$y - $half_h + 0.21}]
        set bx [expr {$x - $half_w + 0.45}]
        via1 $bx $by
        strap $bulk $bx $by
    }
    return [list $half_w $half_h]
}

# mim in a column: the top plate is tabbed left on met4 to its trunk, and the bottom
# plate's strip is carried up past the capm keep-out to a stack onto its trunk
proc small_mim {side} {
    global geometry
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    set geometry($cell) [dict create side $side half_w [expr {$side / 2.0 + 1.6}] \
        half_h [expr {$side / 2.0 + 1.9}]]
    return $cell
}

proc cap {cell name x y top bottom} {
    global geometry
    set side [dict get $geometry($cell) side]
    set y [expr {$y - 1.2}]
    place $cell $name $x $y
    lassign $top key trunk_at
    hwire m4 $trunk_at [expr {$x - $side / 2.0}] $y 0.6
    via3 $trunk_at $y
    lappend ::trunk_y($key) $y
    set strip [expr {$x + $side / 2.0 + 0.67}]
    set stack_y [expr {$y + $side / 2.0 + 1.7}]
    vwire m4 $strip [expr {$y + $side / 2.0}] [expr {$stack_y + 0.2}] 0.48
    stack $strip $stack_y 2 4
    strap $bottom $strip $stack_y
    return
}

# column of devices stacked down from ytop; trunk keys are column.net
# a tank trunk goes outermost, so that it runs beside no coupled-gate trunk
proc trunk_set {name cx nets} {
    set trunks [dict create]
    set k 0
    set tank [lsearch -all -inline -glob $nets out*]
    foreach net [concat [lsearch -all -inline -not -glob $nets out*] $tank] {
        dict set trunks $net [list $name.$net [expr {$cx - 0.8 * $k}]]
        incr k
    }
    return $trunks
}

proc slot {name half} {
    global cursor column_bottom
    set y [expr {$cursor($name) - $half}]
    if {$y - $half < $column_bottom} {error "column $name is too tall"}
    set cursor($name) [expr {$y - $half - 0.6}]
    return $y
}

proc widest {items} {
    global geometry
    set widest 0
    foreach item $items {
        set widest [expr {max($widest, [dict get $geometry([set ::[lindex $item 1]]) half_w])}]
    }
    return $widest
}

# a column of devices centred on cx, stacked down from ytop, with one met3 trunk a net
# on its left; nets that have a bus get a via3 onto it
proc logic_column {name cx ytop items} {
    global geometry cursor bus trunk_y
    set nets {}
    foreach item $items {
        foreach net [lrange $item 3 end] {
            if {$net ne "" && [lsearch $nets $net] < 0} {lappend nets $net}
        }
    }
    set trunks [trunk_set $name [expr {$cx - [widest $items] - 1.0}] $nets]
    set cursor($name) $ytop
    foreach item $items {
        lassign $item kind cellvar device
        set cell [set ::$cellvar]
        set ends {}
        foreach net [lrange $item 3 end] {
            lappend ends [expr {$net eq "" ? "" : [dict get $trunks $net]}]
        }
        set half_h [dict get $geometry($cell) half_h]
        set y [slot $name $half_h]
        $kind $cell $device $cx $y {*}$ends
        set type [expr {[string match *pfet* $cell] ? "p" : "n"}]
        set half_w [dict get $geometry($cell) half_w]
        if {$type eq "p" && [info exists last_p] && $last_p ne ""} {
            lassign $last_p last_bottom last_half
            set bridge [expr {min($half_w, $last_half)}]
            rect nwell [expr {$cx - $bridge}] [expr {$y + $half_h - 0.01}] [expr {$cx + $bridge}] [expr {$last_bottom + 0.01}]
        }
        set last_p [expr {$type eq "p" ? [list [expr {$y - $half_h}] $half_w] : ""}]
    }
    foreach net $nets {
        if {![info exists bus($net)]} continue
        lassign [dict get $trunks $net] key x
        lappend trunk_y($key) $bus($net)
        via3 $x $bus($net)
    }
    return $trunks
}

# the drain straps' via4 are joined in one column a tank node, see tank_columns
proc tank_tap {x y} {
    global tank_taps
    via2 $x $y
    via3 $x $y
    centred $x $y 0.5
    paint m3
    lappend tank_taps($x) $y
}

proc tank_columns {} {
    global tank_taps
    foreach x [array names tank_taps] {
        set ys [lsort -real $tank_taps($x)]
        set low [expr {[lindex $ys 0] - 0.59}]
        set high [expr {[lindex $ys end] + 0.59}]
        rect m4 [expr {$x - 0.65}] [expr {$low - 0.1}] [expr {$x + 0.65}] [expr {$high + 0.1}]
        box [expr {$x - 0.59}]um ${low}um [expr {$x + 0.59}]um ${high}um
        paint via4
    }
}

# device cells

proc mos {type w l nf args} {
    set cell [eval magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l $l nf $nf guard 1 viagb 100 $args]
    return $cell
}

load sialo_core
box 0 0 0 0

set mim_unit_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit_mim l $unit_mim]
set mim_fixed_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $fixed_mim l $fixed_mim]
set switch_cell [mos nfet 4 0.15 8]
set n1_cell [mos nfet 1 0.15 1 botc 0]
set n05_cell [mos nfet 0.5 0.15 1 botc 0]
set p1_cell [mos pfet 1 0.15 1 botc 0]
set p2_cell [mos pfet 2 0.15 1 botc 0]
set hold_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    l $hold_finger nx 4 snake 1 viagl 100]
set bias_res_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    l $bias_finger nx 4 snake 1 viagl 100]
set coupling_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $coupling_mim l $coupling_mim]
load sialo_core

# bank buses on met4, below the device columns
set bus_vss -43.0
set bus_vdd -45.0
set bus_vcm -47.0
set bus_code {-49.0 -51.0 -53.0}
set bus_range_b -57.0
set bus_run -55.0
set bias_x [expr {[llength $bank_order] * $pitch}]
set fixed_x [expr {$bias_x + 9.1 + $fixed_mim / 2.0}]
set t_range_b [expr {$bias_x + 5.0}]
set t_range [expr {$bias_x + 6.6}]
set bus_left -5.0
set bus_right [expr {$bias_x + 8.0}]
hwire m4 $bus_left $bus_right $bus_run 0.6
hwire m4 $bus_left [expr {$fixed_x + 12.0}] $bus_vss 1.0
hwire m4 $bus_left $bus_right $bus_vdd 1.0
hwire m4 $bus_left $bus_right $bus_vcm 0.6
foreach y $bus_code {hwire m4 $bus_left $bus_right $y 0.6}
hwire m4 $bus_left [expr {$t_range_b + 0.3}] $bus_range_b 0.6

# mim unit with its bottom plate brought out on met4 and down to met1
# x and y are the mim centre, side is 1 above the row and -1 below it
proc mim_unit {name x y side} {
    global mim_unit_cell
    place $mim_unit_cell $name $x $y
    set strip [expr {$x + 6.07}]
    set tap [expr {$y - $side * 7.6}]
    vwire m4 $strip [expr {$y - $side * 5.3}] [expr {$tap - $side * 0.2}] 0.48
    return [list $strip $tap]
}

# single-finger device with its drain on the left column and, unless tied is 0,
# its source on the right column tied to the guard ring; gate and drain strapped left on met2 to trunks
# offsets are the generator's for botc 0, which moves the device below the cell
# centre: source and drain column centre, gate pad centre, guard ring met1 centre
array set offset {
    n05 {-0.155 0.37 -0.88}
    n1 {-0.155 0.62 -1.13}
    p1 {-0.18 0.64 -1.155}
    p2 {-0.18 1.14 -1.655}
}

proc single {kind name x y gate drain supply {tied 1}} {
    global offset ${kind}_cell
    lassign $offset($kind) column pad ring
    place [set ${kind}_cell] $name $x $y
    set column [expr {$y + $column}]
    set pad [expr {$y + $pad}]
    set ring [expr {$y + $ring}]
    set gate_y [expr {$pad + 0.38}]
    if {$gate ne ""} {
        rect m1 [expr {$x - 0.145}] [expr {$pad - 0.115}] [expr {$x + 0.145}] $gate_y
        via1 $x $gate_y
    }
    if {$drain ne ""} {via1 [expr {$x - 0.22}] $column}
    if {$tied} {vwire m1 [expr {$x + 0.22}] $column [expr {$ring + 0.05}] 0.23}
    via1 [expr {$x - 0.6}] $ring
    foreach {trunk y start} [list $gate $gate_y $x $drain $column [expr {$x - 0.22}] $supply $ring [expr {$x - 0.6}]] {
        if {$trunk eq ""} continue
        lassign $trunk key trunk_at
        hwire m2 $trunk_at $start $y
        if {$key ne ""} {tap $key $trunk_at $y}
    }
    return [list $column $pad $ring]
}

# one bank unit, column centre x
proc bank_unit {index x bit} {
    global row_p row_n switch_cell hold_cell hold_finger bus_vss bus_vdd bus_vcm bus_code bus_range_b
    set name u$index

    # plates and switch nodes
    lassign [mim_unit ${name}_cp $x $row_p 1] sx spy
    lassign [mim_unit ${name}_cn $x $row_n -1] sx sny
    stack $sx $spy 1 4
    stack $sx $sny 1 4
    vwire m2 $sx $spy -32.0
    vwire m2 $sx $sny -34.0

    # plates to the switch on a met3 strap with via arrays, because the single cuts and the
    # met2 strip alone put about 23 ohm in series with each side of an on unit
    foreach {near far strap} {-6.8 -8.0 -32.0 -59.2 -58.0 -34.0} {
        rect m4 [expr {$sx - 0.6}] $near [expr {$sx + 0.6}] $far
        box [expr {$sx - 0.5}]um [expr {min($near, $far)}]um [expr {$sx + 0.5}]um [expr {max($near, $far)}]um
        paint via3
        paint via2
        rect m3 [expr {$sx - 0.5}] $near [expr {$sx + 0.5}] $strap
        box [expr {$sx - 0.5}]um [expr {$strap - 0.4}]um [expr {$sx + 0.5}]um [expr {$strap + 0.4}]um
        paint via2
    }
    foreach row [list $row_p $row_n] {
        box [expr {$x - 5.0}]um [expr {$row - 4.0}]um [expr {$x + 3.6}]um [expr {$row + 4.0}]um
        paint via4
    }

    # trunks, each a key and an x
    set vss [list $name.vss [expr {$x - 6.53}]]
    set vdd [list $name.vdd [expr {$x - 5.73}]]
    set gate [list $name.gate [expr {$x - 4.93}]]
    set on_b [list $name.on_b [expr {$x - 4.13}]]
    set on [list $name.on [expr {$x - 3.33}]]
    set vcm [list $name.vcm [expr {$x - 2.53}]]
    set dx [expr {$x + 3.4}]

    # series switch, gates joined outside the guard ring
    place $switch_cell ${name}_sw $dx -33.0
    for {set k 0} {$k <= 8} {incr k} {
        set cx [expr {$dx - 1.92 + 0.48 * $k}]
        if {$k % 2 == 0} {via1 $cx -32.0} else {via1 $cx -34.0}
    }
    hwire m2 [expr {$dx - 2.05}] [expr {$sx + 0.5}] -32.0 0.8
    hwire m2 [expr {$dx - 1.57}] [expr {$sx + 0.5}] -34.0 0.8
    set join [expr {$x + 0.25}]
    hwire m1 [expr {$join - 0.15}] [expr {$dx + 1.825}] -30.725 0.23
    hwire m1 [expr {$join - 0.15}] [expr {$dx + 1.345}] -35.275 0.23
    vwire m1 $join -37.9 -26.8
    via1 $join -31.2
    hwire m2 [lindex $gate 1] $join -31.2
    tap {*}$gate -31.2

    # pull-downs, drains strapped right to the switch nodes
    foreach {device y} {pdp -27.6 pdn -38.4} {
        set drain [list "" [expr {$sx + 0.15}]]
        lassign [single n1 ${name}_$device $dx $y "" $drain $vss] column pad ring
        hwire m1 [expr {$join - 0.15}] [expr {$dx + 0.145}] $pad 0.23
    }
    vwire m1 [expr {$x + 5.62}] -35.85 [expr {$ring - 0.1}]
    hwire m1 [expr {$dx + 0.6}] [expr {$x + 5.77}] $ring 0.23

    # gate drive
    single n05 ${name}_i1n $dx -10.3 $on $on_b $vss
    single p1 ${name}_i1p $dx -13.9 $on $on_b $vdd
    single p2 ${name}_i2p $dx -18.9 $on_b $gate $vdd
    single n1 ${name}_i2n $dx -23.6 $on_b $gate $vss

    # hold resistors, terminals facing the middle of the column
    set rx [expr {$x - 4.6}]
    set reach [expr {$hold_finger / 2.0 + 1.075}]
    place $hold_cell ${name}_rhp $rx [expr {-33.0 + $reach}]
    place $hold_cell ${name}_rhn $rx [expr {-33.0 - $reach}] v
    set term_a [expr {$rx - 1.245}]
    set term_b [expr {$rx + 1.245}]
    foreach {y via_y} {-30.1 -30.4 -35.9 -35.6} {
        mcon $term_a $y
        mcon $term_b $y
        rect m1 [expr {$term_a - 0.13}] $y [expr {$term_a + 0.13}] $via_y
        via1 $term_a $via_y
        hwire m2 $term_a [expr {$sx + 0.15}] $via_y
    }
    vwire m1 $term_b -30.1 -35.9 0.23
    foreach y [list [expr {-33.0 + $reach}] [expr {-33.0 - $reach}]] {
        via1 [lindex $vss 1] $y
        tap {*}$vss $y
    }

    # hold switch
    set hx [expr {$x - 1.2}]
    lassign [single n05 ${name}_hold $hx -33.0 $on_b "" $vss 0] column
    hwire m1 $term_b [expr {$hx - 0.22}] $column 0.23
    set source [expr {$hx + 0.22}]
    via1 $source $column
    hwire m2 [lindex $vcm 1] $source $column
    tap {*}$vcm $column

    # bus taps
    set on_bus [expr {$bit eq "r" ? $bus_range_b : [lindex $bus_code $bit]}]
    foreach {trunk y} [list $vss $bus_vss $vdd $bus_vdd $vcm $bus_vcm $on $on_bus] {
        lassign $trunk key trunk_at
        lappend ::trunk_y($key) $y
        via3 $trunk_at $y
    }
}

# end column: both plates of each mim tied to vss
proc dummy_unit {index x} {
    global row_p row_n bus_vss
    set name d$index
    foreach {row side suffix} [list $row_p 1 cp $row_n -1 cn] {
        lassign [mim_unit ${name}_$suffix $x $row $side] sx tap
        rect m4 [expr {$x + 4.3}] [expr {$row - 1.0}] [expr {$x + 6.0}] [expr {$row + 1.0}]
        via3 $sx $tap
        vwire m3 $sx $tap $bus_vss
    }
    via3 $sx $bus_vss
}

# bank
set index 0
foreach entry $bank_order {
    set x [expr {$index * $pitch}]
    if {$entry eq "dummy"} {dummy_unit $index $x} else {bank_unit $index $x $entry}
    incr index
}

# bank bias, one column right of the bank
set rx [expr {$bias_x - 4.6}]
set dx [expr {$bias_x + 3.4}]
set t_vss [expr {$bias_x - 6.53}]
set t_vdd [expr {$bias_x - 5.73}]
set t_runb [expr {$bias_x - 4.93}]
set t_run [expr {$bias_x - 4.13}]
set t_top [expr {$bias_x - 3.33}]
set t_vcm [expr {$bias_x - 2.53}]

set vss {bias.vss}; lappend vss $t_vss
set vdd {bias.vdd}; lappend vdd $t_vdd
set run_b {bias.run_b}; lappend run_b $t_runb
set run {bias.run}; lappend run $t_run
set top {bias.top}; lappend top $t_top
set vcm {bias.vcm}; lappend vcm $t_vcm
set range_b {bias.range_b}; lappend range_b $t_range_b
set range {bias.range}; lappend range $t_range
set bottom [list "" [expr {$rx - 1.245}]]
single n05 bias_rangen $dx -6.8 $range $range_b $vss
single p1 bias_rangep $dx -10.4 $range $range_b $vdd
single n05 bias_invn $dx -14.0 $run $run_b $vss
single p1 bias_invp $dx -17.6 $run $run_b $vdd
single p1 bias_biasp $dx -22.5 $run_b $top $vdd
single p1 bias_vcmoff $dx -27.5 $run $vcm $vdd
single n1 bias_biasn $dx -34.0 $run $bottom $vss

set top_y [expr {-29.8 + $bias_finger / 2.0}]
set bottom_y [expr {-31.975 - $bias_finger / 2.0}]
place $bias_res_cell bias_rtop $rx $top_y
place $bias_res_cell bias_rbottom $rx $bottom_y v
set term_a [expr {$rx - 1.245}]
set term_b [expr {$rx + 1.245}]
foreach {y via_y} {-28.2 -29.55 -32.3 -34.155} {
    mcon $term_a $y
    mcon $term_b $y
    rect m1 [expr {$term_a - 0.13}] $y [expr {$term_a + 0.13}] $via_y
    via1 $term_a $via_y
}
hwire m2 $term_a $t_top -29.55
tap {*}$top -29.55
vwire m1 $term_b -28.2 -32.3 0.23
via1 $term_b -30.85
hwire m2 $term_b $t_vcm -30.85
tap {*}$vcm -30.85
foreach y [list $top_y $bottom_y] {
    via1 $t_vss $y
    tap {*}$vss $y
}
foreach {trunk y} [list $vss $bus_vss $vdd $bus_vdd $vcm $bus_vcm $run $bus_run $range_b $bus_range_b $range $bus_range_b] {
    lassign $trunk key trunk_at
    lappend trunk_y($key) $y
    via3 $trunk_at $y
}

# fixed tank mims, bottom plates to vss
foreach {name row side} [list cfp $row_p 1 cfn $row_n -1] {
    place $mim_fixed_cell $name $fixed_x $row
    set strip [expr {$fixed_x + $fixed_mim / 2.0 + 0.67}]
    set tap [expr {$row - $side * ($fixed_mim / 2.0 + 2.1)}]
    vwire m4 $strip [expr {$row - $side * $fixed_mim / 2.0}] [expr {$tap - $side * 0.2}] 0.48
    via3 $strip $tap
    vwire m3 $strip $tap $bus_vss
    set half [expr {$fixed_mim / 2.0}]
    box [expr {$fixed_x - $half + 0.9}]um [expr {$row - $half + 1.9}]um [expr {$fixed_x + $half - 2.4}]um [expr {$row + $half - 1.9}]um
    paint via4
}
via3 [expr {$fixed_x + $fixed_mim / 2.0 + 0.67}] $bus_vss

# gm buses on met4, left of the tank verticals and clear of the tank straps; the
# supplies and run are the bank's, gp and gn lowest so the coupling mims reach them
set bus(vss) $bus_vss
set bus(vdd) $bus_vdd
set bus(run) $bus_run
set bus(gp) -59.0
set bus(gn) -61.0
set bus_shields {-58.0 -60.0 -62.0}
set bus_free {-46.05 -46.85 -47.65 -48.45 -49.25 -50.05 -50.85 -51.65 -52.45 -53.25 -54.05 -56.0 -57.0}

# tank verticals on met5, each running from its own strap to 1.6 um short of the other,
# so both cross the same pair rows and buses
set tank_p -8.0
set tank_n -13.6
set tank_width 3.9
set tank_p_x -7.95
set tank_n_x -13.45
set tank_reach [expr {4.5 + 1.6}]
vwire m5 $tank_p_x [expr {$row_p + 4.5}] [expr {$row_n + $tank_reach}] $tank_width
vwire m5 $tank_n_x [expr {$row_n - 4.5}] [expr {$row_p - $tank_reach}] $tank_width
set outp [list tank $tank_p]
set outn [list tank $tank_n]

# cross-coupled pairs, a b over b a, strapped right to their trunks and the tank
# the left units' straps cross the right units on other tracks
proc quad {prefix cell right top a b source bulk overlay} {
    global geometry
    set half_w [dict get $geometry($cell) half_w]
    set half_h [dict get $geometry($cell) half_h]
    set xr [expr {$right - $half_w}]
    set xl [expr {$xr - 2 * $half_w - 0.9}]
    set yt [expr {$top - $half_h}]
    set yb [expr {$yt - 2 * $half_h - 0.7}]
    if {[string match *pfet* $cell]} {
        rect nwell [expr {$xl - $half_w}] [expr {$yt + $half_h}] [expr {$xr + $half_w}] [expr {$yb - $half_h}]
    }
    set index 0
    set outer [expr {[dict get $geometry($cell) w] / 2.0 - 0.45}]
    set inner 0.35
    foreach {x y unit track gate_line} [list $xl $yt $a $outer top $xr $yt $b $inner bottom \
            $xl $yb $b $outer top $xr $yb $a $inner bottom] {
        lassign $unit name gate drain
        device $cell ${prefix}_${name}_[incr index] $x $y $gate $drain $source $bulk 1 $track $gate_line $overlay
    }
    return [expr {$yb - $half_h}]
}

set pmos_cell [fet pfet {*}$pmos_unit]
set nmos_cell [fet nfet {*}$nmos_unit]
load sialo_core
set vdd_p [list gm.vdd_p -15.8]
set vss_n [list gm.vss_n -19.0]
set tail [list gm.tail -18.2]
set gn_n [list gm.gn_n -17.4]
set gp_n [list gm.gp_n -16.6]
set bottom [quad pair_p $pmos_cell -19.6 -7.7 [list mp1 $outn $outp] [list mp2 $outp $outn] $vdd_p $vdd_p -16.7]
quad pair_n $nmos_cell -19.4 [expr {$bottom - 0.7}] [list mn1 $gn_n $outp] [list mn2 $gp_n $outn] $tail $vss_n -19.7
foreach {trunk net} [list $vdd_p vdd $vss_n vss $gn_n gn $gp_n gp] {
    lassign $trunk key x
    lappend trunk_y($key) $bus($net)
    via3 $x $bus($net)
}

# tail mirror: slices interleaved with the reference, a dummy at each end, below the outn strap
# the reference is the centre finger of a slice cell; the fingers beside it have their
# source and drain shorted, to vss on its source side and to tref on its drain side
set slice_cell [fet nfet {*}$tail_slice]
set reference_cell [fet nfet {*}$tail_reference]
load sialo_core
set row_y -74.8
set slice_half [dict get $geometry($slice_cell) half_w]
set reference_half [dict get $geometry($reference_cell) half_w]
set order [list dummy]
for {set i 0} {$i < $tail_slices} {incr i} {
    if {$i == $tail_slices / 2} {lappend order reference}
    lappend order slice
}
lappend order dummy
set x -21.0
set places {}
foreach unit [lreverse $order] {
    set half [expr {$unit eq "dummy" ? $reference_half : $slice_half}]
    set x [expr {$x - $half}]
    set places [linsert $places 0 $unit $x]
    set x [expr {$x - $half - 0.8}]
}
set tail_at [expr {$row_y + 2.5}]
set vss_at [expr {$row_y - 2.5}]
set pad [dict get $geometry($slice_cell) pad]
set index 0
foreach {unit x} $places {
    incr index
    set cell [expr {$unit eq "dummy" ? $reference_cell : $slice_cell}]
    set columns [dict get $geometry($cell) columns]
    set centre [expr {[llength $columns] / 2}]
    if {$unit eq "reference"} {
        set ring [expr {$row_y - [dict get $geometry($cell) half_h] + 0.21}]
        place $cell tail_${unit}_$index $x $row_y
        via1 [expr {$x - [dict get $geometry($cell) half_w] + 0.45}] $ring
        hwire m2 -19.0 [expr {$x - [dict get $geometry($cell) half_w] + 0.45}] $ring
        set gates [dict get $geometry($cell) bottom]
        rect m1 [expr {$x + [lindex $gates 0] - 0.145}] $ring [expr {$x + [lindex $gates 1] + 0.145}] [expr {$row_y - $pad + 0.115}]
        hwire m1 [expr {$x + [lindex $gates 0] - 0.145}] [expr {$x + [lindex $gates 1] + 0.145}] [expr {$row_y + $pad}] 0.23
        set reference_gap [list [expr {$x + [lindex $gates 0] - 0.445}] [expr {$x + [lindex $gates [expr {$centre - 1}]] - 0.145}]]
    } else {
        device $cell tail_${unit}_$index $x $row_y "" "" "" [list "" -19.0]
    }
    for {set i 0} {$i < [llength $columns]} {incr i} {
        set cx [expr {$x + [lindex $columns $i]}]
        if {$unit eq "slice" && $i % 2 == 1} {
            via1 $cx $tail_at
        } elseif {$unit eq "reference" && $i >= $centre} {
            via1 $cx [expr {$row_y + 4.0}]
        } else {
            via1 $cx $vss_at
        }
    }
    set half [dict get $geometry($cell) half_w]
    if {$unit eq "dummy"} {
        set join [expr {$x - $half - 0.35}]
        via1 $join $vss_at
        if {$index == 1} {set first_join $join}
    } elseif {$unit eq "reference"} {
        set drain [expr {$x + [lindex $columns $centre]}]
        hwire m2 $drain [expr {$x + [lindex $columns end]}] [expr {$row_y + 4.0}]
        vwire m2 $drain [expr {$row_y + 4.0}] [expr {$row_y + $pad + 0.125}] 0.26
        via1 $drain [expr {$row_y + $pad + 0.125}]
    } else {
        if {![info exists first_slice]} {set first_slice [expr {$x - $half - 0.35}]}
        set last_slice [expr {$x + $half}]
    }
}
foreach y [list [expr {$row_y + $pad}] [expr {$row_y - $pad}]] {
    hwire m1 $first_slice [lindex $reference_gap 0] $y 0.23
    hwire m1 [lindex $reference_gap 1] $last_slice $y 0.23
}
hwire m2 $first_slice -18.2 $tail_at
tap {*}$tail $tail_at
hwire m2 $first_join -19.0 $vss_at
tap {*}$vss_n $vss_at
tap {*}$vss_n [expr {$row_y - [dict get $geometry($slice_cell) half_h] + 0.21}]
via1 $first_slice [expr {$row_y + $pad}]
set tref_row [list gm.tref_row -20.0]
strap $tref_row $first_slice [expr {$row_y + $pad}]

# bias, gating and fast start, in columns left of the pairs
# a half-micron nfet in a column is drawn as the bank's single devices are
set geometry($n05_cell) [dict create half_w 0.9 half_h 1.3]
proc small_n {cell name x y gate drain source bulk} {
    single n05 $name $x $y $gate $drain $source
}
set p2_gm [fet pfet 2 0.15 1]
set n2_gm [fet nfet 2 0.15 1]
set n1_gm [fet nfet 1 0.15 1]
set p1_gm [fet pfet 1 0.15 1]
set p3_gm [fet pfet 3 0.15 1]
set p4_gm [fet pfet 4 0.15 1]
set boost_cell [fet nfet {*}$boost_unit]
set boost_switch_cell [fet nfet {*}$boost_switch_unit]
set gate_res_cell [resistor 0p35 $gate_res_finger 4]
set nbias_p_cell [fet pfet {*}$nbias_p_unit]
set nbias_n_cell [fet nfet {*}$nbias_n_unit]
set nbias_res_cell [resistor 1p41 $nbias_res_length]
set nbias_switch_cell [fet nfet 4 0.15 1]
set mirror_n_cell [fet nfet {*}$mirror_n_unit]
set mirror_p_cell [fet pfet {*}$mirror_p_unit]
set tail_p_cell [fet pfet {*}$tail_p_unit]
set delay_res_cell [resistor 0p35 $delay_res_finger 12]
set delay1_res_cell [resistor 0p35 $delay1_res_finger 4]
set driver_source_cell [fet pfet 10 0.3 5]
set driver_diode_cell [fet nfet 7.5 0.15 1]
set driver_enable_cell [fet nfet 5 0.18 1]
set driver_res_wide [resistor 1p41 4]
set driver_res_narrow [resistor 0p35 4]
set delay_cap_cell [small_mim $delay_mim]
load sialo_core

set column_top -7.7
set column_bottom -42.0
set columns {
    gate_p {
        {device p2_gm shpp run outp gp vdd}
        {device n2_gm shpn run_b outp gp vss}
        {res gate_res_cell rgp gp nbias vss}
    }
    gate_n {
        {device p2_gm shnp run outn gn vdd}
        {device n2_gm shnn run_b outn gn vss}
        {res gate_res_cell rgn gn nbias vss}
    }
    start_p {
        {device driver_source_cell gsrcp pref gp_source vdd vdd}
        {device p4_gm gswp pulse_b gp gp_source vdd}
        {device driver_enable_cell genp pulse gp_switch vss vss}
    }
    foot_p {
        {device driver_diode_cell gdiop gp gp gp_foot vss}
        {res driver_res_wide rgdp gp_foot gp_switch vss}
        {res driver_res_narrow rgdp2 gp_foot gp_switch vss}
    }
    start_n {
        {device driver_source_cell gsrcn pref gn_source vdd vdd}
        {device p4_gm gswn pulse_b gn gn_source vdd}
        {device driver_enable_cell genn pulse gn_switch vss vss}
    }
    foot_n {
        {device driver_diode_cell gdion gn gn gn_foot vss}
        {res driver_res_wide rgdn gn_foot gn_switch vss}
        {res driver_res_narrow rgdn2 gn_foot gn_switch vss}
    }
    bias_p {
        {device nbias_p_cell pbias pref nbias vdd vdd}
        {device p1_gm boff run nbias vdd vdd}
    }
    bias_n {
        {device nbias_n_cell nbias nbias nbias nsrc vss}
        {res nbias_res_cell rnbias nsrc nsw vss}
        {device nbias_switch_cell nbsw run nsw vss vss}
    }
    reference {
        {device mirror_n_cell ref iref iref vss vss}
        {device mirror_n_cell copy iref pref vss vss}
    }
    pmirror {
        {device mirror_p_cell pref pref pref vdd vdd}
        {device p1_gm poff run pref vdd vdd}
        {device tail_p_cell ptail pref tref vdd vdd}
    }
    gating {
        {device n2_gm toff run_b tref vss vss}
        {device p2_gm pret pulse1_b tref vdd vdd}
        {device n2_gm off run_b iref vss vss}
        {device p3_gm pre pulse1_b iref vdd vdd}
        {device p2_gm invp run run_b vdd vdd}
        {device n1_gm invn run run_b vss vss}
    }
    pulse {
        {device p1_gm p1invp pulse1_b pulse1 vdd vdd}
        {small_n n05_cell p1invn pulse1_b pulse1 vss vss}
        {device boost_switch_cell tbsw pulse1 tbsw vss vss}
        {device boost_cell tboost tref tref tbsw vss}
    }
    oneshot {
        {device n2_gm nan1 run pulse_b mid vss}
        {device n2_gm nan2 slow mid vss vss}
        {device p2_gm nap1 run pulse_b vdd vdd}
        {device p2_gm nap2 slow pulse_b vdd vdd}
        {cap delay_cap_cell cdly slow vss}
    }
    oneshot1 {
        {device n1_gm nan3 run pulse1_b mid1 vss}
        {device n1_gm nan4 slow1 mid1 vss vss}
        {device p1_gm nap3 run pulse1_b vdd vdd}
        {device p1_gm nap4 slow1 pulse1_b vdd vdd}
        {cap delay_cap_cell cdly1 slow1 vss}
        {device p2_gm pulsep pulse_b pulse vdd vdd}
        {device n1_gm pulsen pulse_b pulse vss vss}
    }
    delay1 {
        {res delay1_res_cell rdly1 run_b slow1 vss}
    }
    delay {
        {res delay_res_cell rdly slow1 slow vss}
    }
}

# a net in more than one column, or with the tail row or a port, gets a bus
set outside {tref iref}
foreach {name items} $columns {
    set seen {}
    foreach item $items {
        foreach net [lrange $item 3 end] {
            if {$net ne "" && [lsearch $seen $net] < 0} {
                lappend seen $net
                lappend users($net) $name
            }
        }
    }
}
foreach net [lsort [array names users]] {
    if {[info exists bus($net)] || [string match out* $net]} continue
    if {[llength $users($net)] > 1 || [lsearch $outside $net] >= 0} {
        if {[llength $bus_free] == 0} {error "no bus left for $net"}
        set bus($net) [lindex $bus_free 0]
        set bus_free [lrange $bus_free 1 end]
    }
}

set edge -41.5
foreach {name items} $columns {
    set cx [expr {$edge - [widest $items]}]
    set column_trunks($name) [logic_column $name $cx $column_top $items]
    set edge [expr {$cx - [widest $items] - 1.0 - 0.8 * [dict size $column_trunks($name)] - 1.0}]
}
set gm_left [expr {$edge - 1.0}]
lappend trunk_y(gm.tref_row) $bus(tref)
via3 -20.0 $bus(tref)

# the switches reach the tank straps, outp up and outn down
foreach {column net row} [list gate_p outp $row_p gate_n outn $row_n] {
    lassign [dict get $column_trunks($column) $net] key x
    lappend trunk_y($key) $row
    via3 $x $row
    centred $x $row 1.18
    paint via4
}

# coupling mims left of the columns, top plates under the tank straps
set coupling_x [expr {$gm_left - 10.0}]
set strip [expr {$coupling_x + $coupling_mim / 2.0 + 0.67}]
foreach {name row strap end} [list ccp 1.0 $row_p $bus(gp) ccn -68.0 $row_n $bus(gn)] {
    place $coupling_cell $name $coupling_x $row
    set edge [expr {$row > $end ? $row - $coupling_mim / 2.0 : $row + $coupling_mim / 2.0}]
    vwire m4 $strip $edge $end 0.48
    box [expr {$coupling_x - $coupling_mim / 2.0 + 1.0}]um [expr {$strap - 1.1}]um \
        [expr {$coupling_x + $coupling_mim / 2.0 - 2.0}]um [expr {$strap + 1.1}]um
    paint via4
}

# gm buses end at their last trunk, short of the outn vertical
foreach net [array names bus] {
    if {[lsearch {vss vdd run gp gn} $net] < 0} {hwire m4 $gm_left -19.7 $bus($net) 0.5}
}
hwire m4 $strip -16.3 $bus(gp) 0.6
hwire m4 $strip -17.1 $bus(gn) 0.6

# vss shields on both sides of each coupled-gate bus, tied at both ends
foreach y $bus_shields {
    hwire m4 [expr {$strip + 0.7}] -18.7 $y 0.6
    foreach x [list [expr {$gm_left - 1.0}] -19.0] {via3 $x $y}
}
foreach x [list [expr {$gm_left - 1.0}] -19.0] {via3 $x $bus_vss}
vwire m3 [expr {$gm_left - 1.0}] [lindex $bus_shields end] $bus_vss

# the bank's supplies and run carried over to the gm
hwire m4 [expr {$gm_left - 1.5}] $bus_left $bus_vss 1.0
hwire m4 $gm_left $bus_left $bus_vdd 1.0
hwire m4 $gm_left $bus_left $bus_run 0.6

trunks
tank_columns

# tank nodes on met5
set tank_left [expr {$coupling_x - $coupling_mim / 2.0 - 2.0}]
set tank_right [expr {$fixed_x + 10.0}]
# straps at full width from the pairs to the fixed mims, with the ports where the
# verticals join them; a narrow branch carries only the coupling mims and gate switches
set strap_left [expr {$tank_n_x - $tank_width / 2.0}]
foreach row [list $row_p $row_n] {
    hwire m5 $strap_left $tank_right $row 9.0
    hwire m5 $tank_left $strap_left $row 3.0
}

# ports
label_port outp m5 $tank_p_x $row_p 1
label_port outn m5 $tank_n_x $row_n 2
label_port iref m4 [expr {$gm_left + 0.5}] $bus(iref) 3
label_port trim m4 [expr {$gm_left + 0.5}] $bus(tref) 4
label_port run m4 [expr {$gm_left + 0.5}] $bus_run 5
label_port code0 m4 [expr {$bus_right - 0.5}] [lindex $bus_code 0] 6
label_port code1 m4 [expr {$bus_right - 0.5}] [lindex $bus_code 1] 7
label_port code2 m4 [expr {$bus_right - 0.5}] [lindex $bus_code 2] 8
hwire m4 [expr {$t_range - 0.3}] $bus_right $bus_range_b 0.6
label_port range m4 [expr {$bus_right - 0.5}] $bus_range_b 9
label_port vdd m4 [expr {$bus_right - 0.5}] $bus_vdd 10
label_port vss m4 [expr {$bus_right - 0.5}] $bus_vss 11

save sialo_core
writeall force
gds write ../gds/sialo_core.gds
quit -noprompt
