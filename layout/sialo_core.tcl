# sizes, in um

set bank_order {dummy 2 1 2 0 2 1 2 dummy}
set unit_mim 10.8
set fixed_mim 21

# four-finger snake resistors extract 3.77 um shorter than their fingers' sum,
# so these give 97.2 and 64.2 um for the 97 and 64 um of the schematic
set hold_finger 25.25
set bias_finger 17.0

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
load sialo_core

# bank buses on met4, below the device columns
set bus_vss -43.0
set bus_vdd -45.0
set bus_vcm -47.0
set bus_code {-49.0 -51.0 -53.0}
set bus_run -55.0
set bias_x [expr {[llength $bank_order] * $pitch}]
set fixed_x [expr {$bias_x + 20.0}]
set bus_left [expr {-$pitch / 2.0}]
set bus_right [expr {$bias_x + 8.0}]
hwire m4 $bus_left $bus_right $bus_run 0.6
hwire m4 $bus_left [expr {$fixed_x + 12.0}] $bus_vss 1.0
hwire m4 $bus_left $bus_right $bus_vdd 1.0
hwire m4 $bus_left $bus_right $bus_vcm 0.6
foreach y $bus_code {hwire m4 $bus_left $bus_right $y 0.6}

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
    global row_p row_n switch_cell hold_cell hold_finger bus_vss bus_vdd bus_vcm bus_code
    set name u$index

    # plates and switch nodes
    lassign [mim_unit ${name}_cp $x $row_p 1] sx spy
    lassign [mim_unit ${name}_cn $x $row_n -1] sx sny
    stack $sx $spy 1 4
    stack $sx $sny 1 4
    vwire m2 $sx $spy -32.0
    vwire m2 $sx $sny -34.0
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
    hwire m2 [expr {$dx - 2.05}] [expr {$sx + 0.15}] -32.0
    hwire m2 [expr {$dx - 1.57}] [expr {$sx + 0.15}] -34.0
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
    foreach {trunk y} [list $vss $bus_vss $vdd $bus_vdd $vcm $bus_vcm $on [lindex $bus_code $bit]] {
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
set bottom [list "" [expr {$rx - 1.245}]]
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
foreach {trunk y} [list $vss $bus_vss $vdd $bus_vdd $vcm $bus_vcm $run $bus_run] {
    lassign $trunk key trunk_at
    lappend trunk_y($key) $y
    via3 $trunk_at $y
}

# fixed tank mims, bottom plates to vss
foreach {name row side} [list cfp $row_p 1 cfn $row_n -1] {
    place $mim_fixed_cell $name $fixed_x $row
    set strip [expr {$fixed_x + $fixed_mim / 2.0 + 0.67}]
    set tap [expr {$row - $side * 12.6}]
    vwire m4 $strip [expr {$row - $side * 10.4}] [expr {$tap - $side * 0.2}] 0.48
    via3 $strip $tap
    vwire m3 $strip $tap $bus_vss
    box [expr {$fixed_x - 10.0}]um [expr {$row - 9.0}]um [expr {$fixed_x + 8.5}]um [expr {$row + 9.0}]um
    paint via4
}
via3 [expr {$fixed_x + $fixed_mim / 2.0 + 0.67}] $bus_vss

trunks

# tank nodes on met5
set tank_left [expr {-$pitch / 2.0 - 4.0}]
set tank_right [expr {$fixed_x + 10.0}]
hwire m5 $tank_left $tank_right $row_p 9.0
hwire m5 $tank_left $tank_right $row_n 9.0

# ports
label_port outp m5 [expr {$tank_left + 1.0}] $row_p 1
label_port outn m5 [expr {$tank_left + 1.0}] $row_n 2
label_port run m4 [expr {$bus_left + 0.5}] $bus_run 4
label_port code0 m4 [expr {$bus_right - 0.5}] [lindex $bus_code 0] 5
label_port code1 m4 [expr {$bus_right - 0.5}] [lindex $bus_code 1] 6
label_port code2 m4 [expr {$bus_right - 0.5}] [lindex $bus_code 2] 7
label_port vdd m4 [expr {$bus_right - 0.5}] $bus_vdd 8
label_port vss m4 [expr {$bus_right - 0.5}] $bus_vss 9

save sialo_core
writeall force
gds write ../gds/sialo_core.gds
quit -noprompt
