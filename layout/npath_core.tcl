# sizes of circuits/npath_core.spice (um)
set length 0.13
set tx_switch_w 180
set tx_switch_nf 36
set rx_switch_w 120
set rx_switch_nf 24
set driver_p_w 40
set driver_p_nf 10
set driver_n_w 20
set driver_n_nf 5
set bit_w_per_unit 10
set bit_nf_per_unit 2
set unit_side 34.34
set c0_side 57.7
set bits 5

set output build/layout/npath_core.gds

# generator geometry
set finger_pitch 0.51
set gate_offset 0.22

# floorplan (um)
set unit_pitch 37.0
set columns 16
set array_x 60.0

snap internal
drc off
cellname create npath_core
load npath_core

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    set xa [snap [expr {min($x0, $x1)}]]
    set xb [snap [expr {max($x0, $x1)}]]
    set ya [snap [expr {min($y0, $y1)}]]
    set yb [snap [expr {max($y0, $y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc port_label {name layer x0 y0 x1 y1 index} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name c $layer
    port make $index
}

# device cells

array set generated {}

proc device_cell {device args} {
    global generated
    set key [list $device {*}$args]
    if {![info exists generated($key)]} {
        set name [magic::gencell_makecell sg13g2::$device {*}$args doports 0]
        load $name
        set generated($key) [list $name [property FIXED_BBOX]]
        load npath_core
    }
    return $generated($key)
}

proc place {cell x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0
}

# a mos of total width w with nf fingers, centred at x y; columns alternate d and s
proc mos {device w nf x y} {
    global length finger_pitch gate_offset
    set x [snap $x]
    set y [snap $y]
    set finger [expr {double($w) / $nf}]
    lassign [device_cell $device w $finger l $length nf $nf guard 1 conn_gates 1] cell bbox
    place $cell $x $y
    set first [expr {$x - $nf * $finger_pitch / 2.0}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$first + $k * $finger_pitch}]
    }
    return [dict create x $x y $y finger $finger columns $columns \
        half_x [lindex $bbox 2] half_y [lindex $bbox 3] \
        gate_top [expr {$y + $finger / 2.0 + $gate_offset}] \
        gate_bottom [expr {$y - $finger / 2.0 - $gate_offset}]]
}

proc mos_extent {device w nf} {
    global length
    lassign [device_cell $device w [expr {double($w) / $nf}] l $length nf $nf guard 1 conn_gates 1] cell bbox
    return [dict create half_x [lindex $bbox 2] half_y [lindex $bbox 3]]
}

proc band {device side} {
    set y [dict get $device y]
    set edge [expr {[dict get $device finger] / 2.0 - 0.25}]
    if {$side eq "high"} {
        return [list [expr {$y + 0.3}] [expr {$y + $edge}]]
    }
    return [list [expr {$y - $edge}] [expr {$y - 0.3}]]
}

proc column_set {device parity} {
    set chosen {}
    set k 0
    foreach x [dict get $device columns] {
        if {($k % 2) == $parity} {lappend chosen $x}
        incr k
    }
    return $chosen
}

# strap the drain (parity 0) or source (parity 1) columns in one band, on metal3
# or, with vias stacked through metal3, on metal4; left and right reach further out
proc strap {device parity side layer {left ""} {right ""}} {
    lassign [band $device $side] y0 y1
    set xs [column_set $device $parity]
    foreach x $xs {
        rect via2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
        if {$layer eq "m4"} {
            rect via3 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
        }
    }
    set x0 [expr {[lindex $xs 0] - 0.16}]
    set x1 [expr {[lindex $xs end] + 0.16}]
    if {$left ne ""} {set x0 [expr {min($x0, $left)}]}
    if {$right ne ""} {set x1 [expr {max($x1, $right)}]}
    rect $layer $x0 $y0 $x1 $y1
    return [list $x0 $y0 $x1 $y1]
}

# join both gate rows on metal2 at x
proc gate_riser {device x {bottom ""} {top ""}} {
    set columns [dict get $device columns]
    foreach y [list [dict get $device gate_top] [dict get $device gate_bottom]] {
        rect m2 $x [expr {$y - 0.1}] [lindex $columns 0] [expr {$y + 0.1}]
    }
    if {$bottom eq ""} {set bottom [expr {[dict get $device gate_bottom] - 0.1}]}
    if {$top eq ""} {set top [expr {[dict get $device gate_top] + 0.1}]}
    rect m2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
}

# source strap tied to the guard ring on the right
proc source_to_ring {device} {
    set ring [expr {[dict get $device x] + [dict get $device half_x]}]
    lassign [strap $device 1 low m3 "" [expr {$ring + 0.95}]] x0 y0 x1 y1
    rect m1 [expr {$ring - 0.08}] $y0 [expr {$ring + 1.0}] $y1
    rect via1 [expr {$ring + 0.35}] $y0 [expr {$ring + 0.85}] $y1
    rect via2 [expr {$ring + 0.35}] $y0 [expr {$ring + 0.85}] $y1
}

# ring rail on metal1 along the top or bottom rows of guard rings
proc ring_rail {devices side} {
    set first [lindex $devices 0]
    set last [lindex $devices end]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set y [expr {[dict get $first y] + $sign * [dict get $first half_y]}]
    hwire m1 [expr {[dict get $first x] - [dict get $first half_x] - 0.08}] \
        [expr {[dict get $last x] + [dict get $last half_x] + 0.08}] $y 0.16
    return $y
}

# switches and final drivers, one slot each, tx and rx of a path side by side

set slot_names {tx1 rx1 tx2 rx2 tx3 rx3 tx4 rx4}
set input_index {tx1 7 tx2 8 tx3 9 tx4 10 rx1 11 rx2 12 rx3 13 rx4 14}
# a pair sits on a boundary between unit columns, so its strap runs between two column lines;
# wider switches move the pairs to every second boundary or further
set switch_extent [mos_extent sg13_lv_nmos $tx_switch_w $tx_switch_nf]
set slot_offset [expr {max($unit_pitch / 4.0, [dict get $switch_extent half_x] + 2.0)}]
set pair_step [expr {int(ceil((2 * $slot_offset + 2 * [dict get $switch_extent half_x] + 3.0) / $unit_pitch))}]
set pair_columns {}
for {set path 0} {$path < 4} {incr path} {
    lappend pair_columns [expr {6 + $path * $pair_step}]
}

set pmos_extent [mos_extent sg13_lv_pmos $driver_p_w $driver_p_nf]
set nmos_extent [mos_extent sg13_lv_nmos $driver_n_w $driver_n_nf]

set y_pmos 0.0
set y_nmos [expr {$y_pmos + [dict get $pmos_extent half_y] + 3.0 + [dict get $nmos_extent half_y]}]
set y_switch [expr {$y_nmos + [dict get $nmos_extent half_y] + 3.0 + [dict get $switch_extent half_y]}]
set y_tx_bus [expr {$y_switch + [dict get $switch_extent half_y] + 2.0}]
set y_rx_bus [expr {$y_tx_bus + 2.0}]

set switches {}
set pmos_row {}
set nmos_row {}
set slot 0
foreach name $slot_names {
    set pair [lindex $pair_columns [expr {$slot / 2}]]
    set pair_x [expr {$array_x + $pair * $unit_pitch}]
    set x [expr {$pair_x + ($slot % 2 ? 1 : -1) * $slot_offset}]

    set pmos [mos sg13_lv_pmos $driver_p_w $driver_p_nf $x $y_pmos]
    set nmos [mos sg13_lv_nmos $driver_n_w $driver_n_nf $x $y_nmos]
    set side [string range $name 0 1]
    set switch [mos sg13_lv_nmos [set ${side}_switch_w] [set ${side}_switch_nf] $x $y_switch]
    lappend pmos_row $pmos
    lappend nmos_row $nmos
    lappend switches $switch

    # driver supplies
    source_to_ring $pmos
    source_to_ring $nmos

    # driver output into both gate rows of the switch
    set out_x [expr {$x + [dict get $pmos half_x] + 1.5}]
    strap $pmos 0 high m3 "" [expr {$out_x + 0.3}]
    strap $nmos 0 high m3 "" [expr {$out_x + 0.3}]
    lassign [band $pmos high] out_bottom
    set gate_y [dict get $switch gate_bottom]
    vwire m3 $out_x $out_bottom [expr {$gate_y + 0.15}] 0.6
    rect via2 [expr {$out_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$out_x + 0.1}] [expr {$gate_y + 0.1}]
    gate_riser $switch [expr {$x - [dict get $switch half_x] - 0.9}]

    # driver input
    set input_x [expr {$x - [dict get $pmos half_x] - 0.9}]
    gate_riser $pmos $input_x [expr {[dict get $pmos gate_bottom] - 0.1}] [expr {[dict get $nmos gate_top] + 0.1}]
    gate_riser $nmos $input_x
    port_label ${name}_b m2 [expr {$input_x - 0.15}] [expr {$y_pmos - 0.5}] [expr {$input_x + 0.15}] [expr {$y_pmos + 0.5}] [dict get $input_index $name]

    # nmos bodies
    vwire m1 [expr {$x - 1.0}] [expr {$y_nmos + [dict get $nmos half_y] - 0.08}] \
        [expr {$y_switch - [dict get $switch half_y] + 0.08}] 0.6

    # switch node on the drain columns
    strap $switch 0 high m3
    set node_y [expr {$slot % 2 ? $y_rx_bus : $y_tx_bus}]
    set riser_x [expr {$x - 4.0}]
    lassign [band $switch high] riser_bottom
    vwire m3 $riser_x $riser_bottom [expr {$node_y + 0.5}] 0.6
    square via3 $riser_x $node_y 0.4

    # baseband on the source columns, joined at the pair centre
    if {$slot % 2} {
        strap $switch 1 low m4 [expr {$pair_x - 0.5}]
    } else {
        strap $switch 1 low m4 "" [expr {$pair_x + 0.5}]
    }
    incr slot
}

set first_slot [lindex $switches 0]
set last_slot [lindex $switches end]
set rail_left [expr {[dict get $first_slot x] - [dict get $first_slot half_x] - 2.0}]
set rail_right [expr {[dict get $last_slot x] + [dict get $last_slot half_x] + 2.0}]
hwire m4 $rail_left $rail_right $y_tx_bus 1.0
hwire m4 $rail_left $rail_right $y_rx_bus 1.0
port_label tx_sw m4 $rail_left [expr {$y_tx_bus - 0.5}] [expr {$rail_left + 1.0}] [expr {$y_tx_bus + 0.5}] 1
port_label rx_sw m4 $rail_left [expr {$y_rx_bus - 0.5}] [expr {$rail_left + 1.0}] [expr {$y_rx_bus + 0.5}] 2

set vdd_y [ring_rail $pmos_row bottom]
ring_rail $nmos_row bottom
ring_rail $switches bottom
set vss_y [ring_rail $switches top]
set pmos_first [lindex $pmos_row 0]
set vdd_x [expr {[dict get $pmos_first x] - [dict get $pmos_first half_x]}]
port_label vdd m1 $vdd_x [expr {$vdd_y - 0.08}] [expr {$vdd_x + 1.0}] [expr {$vdd_y + 0.08}] 20
set switch_first [lindex $switches 0]
set vss_x [expr {[dict get $switch_first x] - [dict get $switch_first half_x]}]
port_label vss m1 $vss_x [expr {$vss_y - 0.08}] [expr {$vss_x + 1.0}] [expr {$vss_y + 0.08}] 21

# bank bit switches, grouped by path, above the switch nodes

set bit_gap 3.0
set bit_devices {}
set bit_x [expr {$array_x + 150.0}]
set bit_extent [mos_extent sg13_lv_nmos $bit_w_per_unit $bit_nf_per_unit]
set y_bit [expr {$y_rx_bus + 2.0 + $bits * 1.0 + 1.5 + [dict get $bit_extent half_y]}]
set bit_risers {}
for {set path 1} {$path <= 4} {incr path} {
    for {set bit 0} {$bit < $bits} {incr bit} {
        set units [expr {1 << $bit}]
        set nf [expr {$bit_nf_per_unit * $units}]
        set half [expr {$nf * $finger_pitch / 2.0 + $finger_pitch}]
        set x [expr {$bit_x + $half}]
        set device [mos sg13_lv_nmos [expr {$bit_w_per_unit * $units}] $nf $x $y_bit]
        lappend bit_devices $device
        source_to_ring $device
        strap $device 0 high m3

        # gate down to its code line
        set cb_y [expr {$y_bit - [dict get $device half_y] - 1.5 - $bit * 1.0}]
        set gate_x [expr {$x - $half - 0.9}]
        gate_riser $device $gate_x [expr {$cb_y - 0.3}]
        square via2 $gate_x $cb_y 0.2

        lappend bit_risers $x
        set bit_x [expr {$x + $half + $bit_gap}]
    }
}
set bit_first [lindex $bit_devices 0]
set bit_last [lindex $bit_devices end]
set code_left [expr {[dict get $bit_first x] - [dict get $bit_first half_x] - 2.0}]
set code_right [expr {[dict get $bit_last x] + [dict get $bit_last half_x] + 1.0}]
for {set bit 0} {$bit < $bits} {incr bit} {
    set cb_y [expr {$y_bit - [dict get $bit_first half_y] - 1.5 - $bit * 1.0}]
    hwire m3 $code_left $code_right $cb_y 0.5
    port_label cb$bit m3 $code_left [expr {$cb_y - 0.25}] [expr {$code_left + 1.0}] [expr {$cb_y + 0.25}] [expr {15 + $bit}]
}
set bit_rail_y [ring_rail $bit_devices bottom]
ring_rail $bit_devices top

# bit switch bodies down to the switch rail, and up to the array's dummy ring
set link_x [expr {[dict get $first_slot x] + 1.0}]
vwire m1 $link_x $vss_y $bit_rail_y 0.6
set tie_x [expr {[dict get $bit_last x] + [dict get $bit_last half_x] + 3.0}]
hwire m1 [expr {[dict get $bit_last x] + [dict get $bit_last half_x] - 0.08}] [expr {$tie_x + 0.6}] $y_bit 1.2
foreach contact {via1 via2 via3 via4} {
    square $contact $tie_x $y_bit 1.0
}

# bit lines from the risers to the spines left of the array
set track_pitch 1.2
set y_track0 [expr {$y_bit + [dict get $bit_first half_y] + 2.0}]
set spine_x0 [expr {$array_x - 40.0}]
set net 0
foreach riser_x $bit_risers device $bit_devices {
    set y_track [expr {$y_track0 + $net * $track_pitch}]
    set spine_x [expr {$spine_x0 + $net * $track_pitch}]
    lassign [band $device high] riser_bottom
    vwire m3 $riser_x $riser_bottom [expr {$y_track + 0.4}] 0.6
    hwire m4 [expr {$spine_x - 0.4}] [expr {$riser_x + 0.4}] $y_track 0.6
    square via3 $riser_x $y_track 0.4
    square via3 $spine_x $y_track 0.4
    set spine_bottom($net) [expr {$y_track - 0.4}]
    incr net
}

# baseband buses on TopMetal1 below the array
set y_bus0 [expr {$y_track0 + $net * $track_pitch + 6.0}]
set bus_pitch 7.0
set bus_left [expr {$array_x - 2.0}]
set bus_right [expr {$array_x + $columns * $unit_pitch + 2.0}]
for {set path 1} {$path <= 4} {incr path} {
    set bus_y($path) [expr {$y_bus0 + ($path - 1) * $bus_pitch}]
    hwire m6 $bus_left $bus_right $bus_y($path) 4.0
    port_label bb$path m6 $bus_left [expr {$bus_y($path) - 2.0}] [expr {$bus_left + 2.0}] [expr {$bus_y($path) + 2.0}] [expr {2 + $path}]
}

# straps from each switch pair to its bank
set pair_y [lindex [band [lindex $switches 0] low] 0]
set pair_y [expr {$pair_y + 1.0}]
for {set path 1} {$path <= 4} {incr path} {
    set pair_x [expr {$array_x + [lindex $pair_columns [expr {$path - 1}]] * $unit_pitch}]
    square via4 $pair_x $pair_y 0.8
    square m5 $pair_x $pair_y 3.0
    square via5 $pair_x $pair_y 1.0
    square m6 $pair_x $pair_y 3.0
    square via6 $pair_x $pair_y 2.0
    vwire m7 $pair_x [expr {$pair_y - 1.5}] [expr {$bus_y($path) + 1.5}] 3.0
    square via6 $pair_x $bus_y($path) 2.0
}

# capacitor array: rows of one bit, columns of one path, c_0 row at the bottom

set column_paths {1 2 3 4 4 3 2 1 1 2 3 4 4 3 2 1}
set row_bits {4 3 4 2 10 4 3 4}
set c0_columns {4 6 8 10}
set unit_margin [expr {($unit_pitch - $unit_side) / 2.0}]

set array_y [expr {$y_bus0 + 3 * $bus_pitch + 20.0}]
set c0_half [expr {$c0_side / 2.0 + 0.6}]
set c0_y [expr {$array_y + 0.73 + $c0_half}]
set unit_y0 [expr {$c0_y + $c0_half + 1.0}]
set array_top [expr {$unit_y0 + [llength $row_bits] * $unit_pitch}]
set array_right [expr {$array_x + $columns * $unit_pitch}]

proc column_x {column} {
    global array_x unit_pitch
    return [expr {$array_x + ($column + 0.5) * $unit_pitch}]
}

# bottom-plate lines under each row, one per bit and path
set spine_top {}
set row 0
foreach bits_here $row_bits {
    set row_y [expr {$unit_y0 + ($row + 0.5) * $unit_pitch}]
    set row_nets {}
    foreach bit [split $bits_here ""] {
        for {set path 1} {$path <= 4} {incr path} {
            lappend row_nets [list $bit $path]
        }
    }
    set offset [expr {-1.5 * ([llength $row_nets] - 1)}]
    foreach pair $row_nets {
        lassign $pair bit path
        set net [expr {($path - 1) * $bits + $bit}]
        set line_y [expr {$row_y + $offset}]
        set line($row,$bit,$path) $line_y
        set spine_x [expr {$spine_x0 + $net * $track_pitch}]
        hwire m4 [expr {$spine_x - 0.4}] [expr {$array_right - 1.0}] $line_y 1.0
        square via3 $spine_x $line_y 0.4
        if {![info exists spine_end($net)] || $line_y > $spine_end($net)} {
            set spine_end($net) $line_y
        }
        set offset [expr {$offset + 3.0}]
    }
    incr row
}
for {set net 0} {$net < 4 * $bits} {incr net} {
    set spine_x [expr {$spine_x0 + $net * $track_pitch}]
    vwire m3 $spine_x $spine_bottom($net) [expr {$spine_end($net) + 0.4}] 0.6
}

# units: top plate up to the column's line, bottom plate down to its own row line
lassign [device_cell cap_cmim w $unit_side l $unit_side] unit_cell
set row 0
foreach bits_here $row_bits {
    set row_y [expr {$unit_y0 + ($row + 0.5) * $unit_pitch}]
    for {set column 0} {$column < $columns} {incr column} {
        set path [lindex $column_paths $column]
        if {$bits_here eq "10"} {
            # b0 takes one column of each path, b1 the right half; the left four stay empty
            if {$column < 4} continue
            set bit [expr {$column < 8 ? 0 : 1}]
        } else {
            set bit $bits_here
        }
        set x [column_x $column]
        place $unit_cell $x $row_y
        square via6 $x $row_y 3.0
        rect via4 [expr {$x - 1.0}] [expr {$line($row,$bit,$path) - 0.3}] [expr {$x + 1.0}] [expr {$line($row,$bit,$path) + 0.3}]
    }
    incr row
}

# c_0 under a column of its own path, bottom plate on the dummy ring
lassign [device_cell cap_cmim w $c0_side l $c0_side] c0_cell
foreach column $c0_columns {
    set x [column_x $column]
    place $c0_cell $x $c0_y
    square via6 $x $c0_y 3.0
    rect m5 [expr {$x - 5.0}] [expr {$array_y - 1.0}] [expr {$x + 5.0}] [expr {$c0_y - $c0_half + 0.5}]
}

# column lines on TopMetal2 down to the buses
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    set path [lindex $column_paths $column]
    vwire m7 $x [expr {$bus_y($path) - 1.5}] [expr {$array_top - 1.0}] 6.0
    square via6 $x $bus_y($path) 2.0
}

# dummy ring: four strips, both plates on vss
set strip 5.0
set inner 1.1
set long_x [expr {$array_right - $array_x + 2 * ($inner + $strip)}]
set long_y [expr {$array_top - $array_y - 2 * 0.9 + 0.0}]
lassign [device_cell cap_cmim w $long_x l $strip] strip_x_cell
lassign [device_cell cap_cmim w $strip l $long_y] strip_y_cell
set middle_x [expr {($array_x + $array_right) / 2.0}]
set middle_y [expr {($array_y + $array_top) / 2.0}]
set strip_bottom [expr {$array_y - $inner - $strip / 2.0}]
set strip_top [expr {$array_top + $inner + $strip / 2.0}]
set strip_left [expr {$array_x - $inner - $strip / 2.0}]
set strip_right [expr {$array_right + $inner + $strip / 2.0}]
place $strip_x_cell $middle_x $strip_bottom
place $strip_x_cell $middle_x $strip_top
place $strip_y_cell $strip_left $middle_y
place $strip_y_cell $strip_right $middle_y

set ring_half [expr {$strip / 2.0 + 0.6}]
foreach x [list $strip_left $strip_right] {
    foreach y [list $strip_bottom $strip_top] {
        rect m5 [expr {$x - $ring_half}] [expr {$y - $ring_half}] [expr {$x + $ring_half}] [expr {$y + $ring_half}]
        rect m5 [expr {$x - $ring_half}] $y [expr {$x + $ring_half}] $middle_y
    }
}

proc tie_strip {plate_x plate_y pad_x pad_y} {
    rect m5 [expr {$pad_x - 3.0}] [expr {$pad_y - 3.0}] [expr {$plate_x + 3.0}] [expr {$plate_y + 3.0}]
    rect m5 [expr {$plate_x - 3.0}] [expr {$plate_y - 3.0}] [expr {$pad_x + 3.0}] [expr {$pad_y + 3.0}]
    square m6 $pad_x $pad_y 3.0
    square via5 $pad_x $pad_y 1.0
    square via6 $pad_x $pad_y 2.0
    square via6 $plate_x $plate_y 2.0
    rect m7 [expr {min($pad_x, $plate_x) - 1.5}] [expr {min($pad_y, $plate_y) - 1.5}] \
        [expr {max($pad_x, $plate_x) + 1.5}] [expr {max($pad_y, $plate_y) + 1.5}]
}
set corner [expr {$array_x - 4.0}]
tie_strip $corner $strip_bottom $corner [expr {$strip_bottom - 7.0}]
tie_strip $corner $strip_top $corner [expr {$strip_top + 7.0}]
tie_strip $strip_left $middle_y [expr {$strip_left - 7.0}] $middle_y
tie_strip $strip_right $middle_y [expr {$strip_right + 7.0}] $middle_y

# ring down to the bit switch bodies
vwire m5 $tie_x [expr {$y_bit - 0.5}] [expr {$strip_bottom}] 1.0

file mkdir [file dirname $output]
select top cell
gds write $output
quit -noprompt
