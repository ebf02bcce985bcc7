# vco_core layout

units internal
box values 0 0 0 0
drc off

# Device sizes, um
set gate_l 0.15
set pair_finger_w 5
set pair_fingers 40
set fixed_side 9.5
set bank_bits 4
set unit_side {float 2.57 ground 3.31}
set ground_switch_w 10.2
set series_switch_w 3.8
set plate_resistor_l 20
set inverter_pfet_w 1
set inverter_nfet_w 0.5

# Varactor sections: coupling cap side, varactor finger width and fingers, well bias
set main_sections {
    1 {11.1 4.15 4 vbias1}
    2 {10.68 3.725 4 vbias2}
    3 {13.36 3.8667 6 VDD}
}
set varactor_l 0.5
set well_resistor_l 33
set filter_side 10
set string_l {top 6 mid 9 bot 45}
set isolation_l 5.5
set enable_switch_w 4

# Pair and fixed capacitors, um from the centre line
set pair_x 10.17
set pair_row 3.285
set pair_rail 21.3
set tank_bar [expr {$pair_row + 5.9}]
set fixed_inner 23.685

# Bank columns
set bank_top -11.5
set tank_bus {-11.45 -9.4}
set column_units 4
set first_column {float 2.06 ground 23.46}

# Bank devices, distances from the centre line for each bit
set bank_places {
    3 {float 6.4 ground 22.5 switch 27.2 row 0 gates {25.4 29.0} gate 28.4 edge 30.6 rail 30.3 riser 26.0 float_riser 1.5}
    2 {float 12.0 ground 33.0 switch 35.8 row 0 gates {34.8 36.8} gate 36.4 edge 33.45 rail 33.7 riser 35.2}
    1 {float 18.26 ground 40.4 switch 42.8 row 0 gates {42.3 43.3} gate 42.8 edge 44.45 rail 44.2 jog -30.7}
    0 {float 16.78 ground 38.92 switch 42.8 row 1 gates {41.45 43.1} gate 41.75 edge 44.45 rail 44.2 jog -42.6}
}
set tracks {VSS -60.0 B3 -61.2 B2 -62.0 B1 -62.8 B0 -63.6 bb3 -64.4 bb2 -65.2 bb1 -66.0 bb0 -66.8 VDD -67.8}
set resistor_y -41.41
set switch_y -34.47
set switch_rows 12.34
set series_top -31.27
set series_pitch 5.94
set series_gates {3 {-3.5 2.2} 2 {-1.16 1.16} 1 {-0.68 2.0} 0 {-0.42 4.4}}
set series_bb {3 -3.1 2 -0.7 1 1.7 0 4.1}
set inverter_pitch 2.4
set cell_half 44.45

# Varactor group places: coupling cap, varactor, well feed tab, jog depth, landing
set main_places {
    1 {6.4 6.4 5.95 22.6 5.95}
    2 {20.35 13.2 15.3 22.6 6.65}
    3 {35.41 21.3 29.0 23.3 7.35}
}
set well_resistor_x 24.1
set bias_head_x 40.9

# Room for a second varactor group a side, above the main group
# The band between the bank tracks and the main group is left empty, and the tank riser and edge rails cross it. Its edges on metal3 are free for the new pins.
set spare_band 30.0
set main_top [expr {-70.0 - $spare_band}]

# Rows below the top of the main group
set gate_drop 14.1
set feed_drop 15.3
set varactor_drop 18.6
set well_drop 27.4
set bias_drops {vbias1 30.0 vbias2 30.8 VDD 31.6}
set filter_drop 20.0
set isolation_drop 20.6
set string_drop 33.2
set cell_drop 34.6
set string_y [expr {$main_top - $string_drop}]
set cell_bottom [expr {$main_top - $cell_drop}]

# Convert um to internal units
proc grid {v} {return [expr {round($v * 200.0)}]}

# Paint a rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a via and its two metals
proc via {type x1 y1 x2 y2 {grow ""}} {
    set metals {via1 {m1 m2 0.06} via2 {m2 m3 0.06} via3 {m3 m4 0.07} via4 {m4 m5 0.15}}
    lassign [dict get $metals $type] lower upper standard
    if {$grow eq ""} {set grow $standard}
    # Snap outwards, because a via on an odd centre would otherwise round below the cut size.
    lassign [list [expr {floor(min($x1, $x2) * 200 + 1e-6) / 200.0}] [expr {ceil(max($x1, $x2) * 200 - 1e-6) / 200.0}]] x1 x2
    lassign [list [expr {floor(min($y1, $y2) * 200 + 1e-6) / 200.0}] [expr {ceil(max($y1, $y2) * 200 - 1e-6) / 200.0}]] y1 y2
    lassign [concat $grow $grow] growx growy
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x1 - $growx}] [expr {$y1 - $growy}] [expr {$x2 + $growx}] [expr {$y2 + $growy}]
    }
    rect $type $x1 $y1 $x2 $y2
}

# Paint a small via centred on a point
proc dot {type x y {half 0.14}} {
    via $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Paint on one side, x as distance from the centre line
proc side_rect {side layer d1 y1 d2 y2} {
    rect $layer [expr {$side * $d1}] $y1 [expr {$side * $d2}] $y2
}

proc side_via {side type d1 y1 d2 y2 {grow ""}} {
    via $type [expr {$side * $d1}] $y1 [expr {$side * $d2}] $y2 $grow
}

# Place a cell by its origin
proc place {cell name x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [grid $x] [grid $y]
    } else {
        getcell $cell $orient child 0 0 parent [grid $x] [grid $y]
    }
    identify $name
}

# Generate a kit device once for each set of parameters
proc device {type args} {
    set key [list $type {*}$args]
    if {![dict exists $::devices $key]} {
        dict set ::devices $key [magic::gencell_makecell sky130::$type {*}$args]
    }
    return [dict get $::devices $key]
}
set devices {}

proc mim {side} {
    return [device sky130_fd_pr__cap_mim_m3_1 w $side l $side]
}

# Place a MIM cap by its plate centre, contact facing out
proc cap {cell name side d y} {
    if {$side < 0} {
        place $cell $name [expr {-$d - 0.73}] $y h
    } else {
        place $cell $name [expr {$d + 0.73}] $y
    }
}

# Guard ring tap on the outer side
proc outer_tap {side} {
    return [expr {$side < 0 ? "viagl" : "viagr"}]
}

# Net suffix of a tank half
proc tag {net} {
    return [string tolower [string index $net 1]]
}

# Paint a port
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# Drop on metal3 to a track
proc drop {x y net} {
    set track_y [dict get $::tracks $net]
    rect m3 [expr {$x - 0.3}] [expr {$y + 0.2}] [expr {$x + 0.3}] [expr {$track_y - 0.2}]
    dot via2 $x $track_y
}

# Strap a pair quarter
# The gate bars stay on metal1 and take metal2 only under a strap, because a metal2 gate bar beside the drain bar couples TP to TN.
proc pair_strap {cx cy nf w} {
    set half [expr {$w / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$cx + ($i - $nf / 2.0) * 0.48}]
        if {$i % 2} {
            via via1 [expr {$sx - 0.13}] [expr {$cy + 0.45}] [expr {$sx + 0.13}] [expr {$cy + $half - 0.7}]
        } else {
            via via1 [expr {$sx - 0.13}] [expr {$cy - $half + 0.3}] [expr {$sx + 0.13}] [expr {$cy - 0.45}]
        }
    }
    set edge [expr {$nf * 0.24}]
    rect m2 [expr {$cx - $edge - 0.2}] [expr {$cy + 0.35}] [expr {$cx + $edge + 0.2}] [expr {$cy + $half - 0.6}]
    foreach sign {1 -1} {
        rect m1 [expr {$cx - $edge + 0.1}] [expr {$cy + $sign * ($half + 0.16)}] [expr {$cx + $edge - 0.1}] [expr {$cy + $sign * ($half + 0.48)}]
    }
}

# Strap a transistor
proc strap {cx cy nf w gate1 gate2} {
    set pitch [expr {$nf == 1 ? 0.44 : 0.48}]
    set half [expr {$w / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        if {$i % 2} {
            via via1 [expr {$sx - 0.13}] [expr {$cy + 0.45}] [expr {$sx + 0.13}] [expr {$cy + $half - 0.3}] {0 0.03}
        } else {
            via via1 [expr {$sx - 0.13}] [expr {$cy - $half + 0.3}] [expr {$sx + 0.13}] [expr {$cy - 0.45}] {0 0.03}
        }
    }
    set edge [strap_edge $nf]
    rect m2 [expr {$cx - $edge}] [expr {$cy + 0.35}] [expr {$cx + $edge}] [expr {$cy + $half - 0.2}]
    rect m2 [expr {$cx - $edge}] [expr {$cy - $half + 0.2}] [expr {$cx + $edge}] [expr {$cy - 0.35}]
    foreach sign {1 -1} {
        set y1 [expr {$cy + $sign * ($half + 0.16)}]
        set y2 [expr {$cy + $sign * ($half + 0.48)}]
        rect m1 $gate1 $y1 $gate2 $y2
        rect m2 $gate1 $y1 $gate2 $y2
        via via1 [expr {min($gate1, $gate2) + 0.05}] [expr {($y1 + $y2) / 2.0 - 0.13}] [expr {max($gate1, $gate2) - 0.05}] [expr {($y1 + $y2) / 2.0 + 0.13}] 0.03
    }
}

proc strap_edge {nf} {
    return [expr {$nf * ($nf == 1 ? 0.44 : 0.48) / 2.0 + 0.2}]
}

# Join both gate bars on metal3
proc gate_via {x cy w} {
    foreach sign {1 -1} {
        dot via2 $x [expr {$cy + $sign * ($w / 2.0 + 0.32)}]
    }
    rect m3 [expr {$x - 0.3}] [expr {$cy - $w / 2.0 - 0.52}] [expr {$x + 0.3}] [expr {$cy + $w / 2.0 + 0.52}]
}

# Land metal3 on a resistor head
proc head_via {x y} {
    via via1 [expr {$x - 0.13}] [expr {$y - 0.45}] [expr {$x + 0.13}] [expr {$y - 0.19}] {0.03 0.06}
    via via2 [expr {$x - 0.14}] [expr {$y + 0.1}] [expr {$x + 0.14}] [expr {$y + 0.38}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.51}] [expr {$x + 0.2}] [expr {$y + 0.44}]
}

# Land metal3 on a turned resistor head
proc turned_head {x y} {
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] {0.06 0.03}
    dot via2 $x $y
}

# Run a metal3 wire through a list of corner points
proc wire {points} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect m3 [expr {min($x1, $x2) - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {max($y1, $y2) + 0.2}]
    }
}

# Strap a varactor
proc varactor_strap {side x y nf w} {
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf / 2.0) * 0.79}]
        via via1 [expr {$sx - 0.13}] [expr {$y - 1.2}] [expr {$sx + 0.13}] [expr {$y + 1.2}] {0 0.03}
    }
    set edge [expr {$nf / 2.0 * 0.79 + 0.2}]
    rect m2 [expr {$x - $edge}] [expr {$y - 1.3}] [expr {$x + $edge}] [expr {$y + 1.3}]
    set ring [expr {$x + $side * ($nf / 2.0 * 0.79 + 0.57)}]
    rect m2 [expr {$ring + $side * 0.2}] [expr {$y - 0.25}] $x [expr {$y + 0.25}]
    via via1 [expr {$ring - 0.13}] [expr {$y - 0.13}] [expr {$ring + 0.13}] [expr {$y + 0.13}] {0.03 0.06}
    set span [expr {($nf - 1) / 2.0 * 0.79 + 0.23}]
    foreach sign {1 -1} {
        set y1 [expr {$y + $sign * ($w / 2.0 + 0.205)}]
        set y2 [expr {$y + $sign * ($w / 2.0 + 0.525)}]
        rect m1 [expr {$x - $span}] $y1 [expr {$x + $span}] $y2
        rect m2 [expr {$x - $span}] $y1 [expr {$x + $span}] $y2
        via via1 [expr {$x - $span + 0.05}] [expr {($y1 + $y2) / 2.0 - 0.13}] [expr {$x + $span - 0.05}] [expr {($y1 + $y2) / 2.0 + 0.13}] 0.03
    }
}

# Draw one half of the pair, its straps and its part of the tank bars
# Each half holds the upper quarter of its own device and the lower quarter of the other, which makes the four a cross quad.
proc pair_half {side net fingers finger_w} {
    global pair_x pair_row pair_rail tank_bar gate_l
    set other [expr {$net eq "TP" ? "TN" : "TP"}]
    set cx [expr {$side * $pair_x}]
    # The pair's metal1 covers only the half of each stripe under its own bar, because full stripes under the other bar couple every drain to VSS.
    set cell [device sky130_fd_pr__nfet_01v8 w $finger_w l $gate_l nf $fingers viagb 100 viadrn +45 viasrc -45]
    place $cell xpair[tag $net]_upper $cx $pair_row
    place $cell xpair[tag $other]_lower $cx -$pair_row
    set half [expr {$finger_w / 2.0}]
    foreach cy [list $pair_row -$pair_row] {
        pair_strap $cx $cy $fingers $finger_w
        side_rect $side m2 0 [expr {$cy - $half + 0.2}] [expr {$pair_rail + 0.7}] [expr {$cy - 0.35}]
    }

    # Tie sources and rings to the rail
    foreach gy [list 0 [expr {-2 * $pair_row}]] {
        side_rect $side m1 0 [expr {$gy - 0.115}] [expr {$pair_rail + 0.3}] [expr {$gy + 0.115}]
        side_via $side via1 [expr {$pair_rail - 0.2}] [expr {$gy - 0.13}] [expr {$pair_rail + 0.2}] [expr {$gy + 0.13}]
    }
    side_rect $side m2 [expr {$pair_rail - 0.7}] -9.0 [expr {$pair_rail + 0.7}] 5.0

    # Run the tank straps
    # TP straps rise to a metal4 bar above the pair and TN straps fall to one below it. Each net has two straps in each column, which keeps the strap coupling low.
    foreach offset {7.2 2.4 -2.4 -7.2} strap_net [list $net $other $net $other] {
        set x [expr {$side * ($pair_x + $offset)}]
        set up [expr {$strap_net eq "TP" ? 1 : -1}]
        rect m3 [expr {$x - 0.6}] [expr {-$up * ($pair_row + 3.01)}] [expr {$x + 0.6}] [expr {$up * $tank_bar}]
        via via3 [expr {$x - 0.45}] [expr {$up * ($tank_bar - 1.8)}] [expr {$x + 0.45}] [expr {$up * ($tank_bar - 0.2)}]
        # Land on the drain bar or both gate bars
        foreach cy [list $pair_row -$pair_row] drain [list $net $other] {
            if {$strap_net eq $drain} {
                via via2 [expr {$x - 0.45}] [expr {$cy + 0.5}] [expr {$x + 0.45}] [expr {$cy + 1.75}]
            } else {
                foreach sign {1 -1} {
                    set y [expr {$cy + $sign * ($half + 0.32)}]
                    via via1 [expr {$x - 0.45}] [expr {$y - 0.13}] [expr {$x + 0.45}] [expr {$y + 0.13}] 0.03
                    via via2 [expr {$x - 0.45}] [expr {$y - 0.14}] [expr {$x + 0.45}] [expr {$y + 0.14}]
                }
            }
        }
    }
    foreach up {1 -1} {
        side_rect $side m4 0 [expr {$up * ($tank_bar - 2.0)}] [expr {$pair_rail - 0.3}] [expr {$up * $tank_bar}]
    }
}

# Draw the fixed capacitor and lift its tank bar to metal5
# The inner plate edge stays at a fixed distance from the centre line, where the bottom plate meets its ground rail.
proc fixed_half {side net cap_side} {
    global fixed_inner tank_bar tank_bus pair_rail
    set x [expr {$fixed_inner + $cap_side / 2.0}]
    cap [mim $cap_side] xcfixg[tag $net] $side $x 0
    side_rect $side m3 $pair_rail -2.0 [expr {$fixed_inner - 0.085}] 2.0
    side_via $side via2 $pair_rail -1.5 [expr {$pair_rail + 0.6}] 1.5

    # Via4 cannot stack on the MIM cap contact, so every top plate reaches metal5 beside its plate.
    set up [expr {$net eq "TP" ? 1 : -1}]
    set outer [expr {$x + $cap_side / 2.0 - 0.3}]
    side_rect $side m4 $outer [expr {$up * 7.0}] [expr {$pair_rail - 0.3}] [expr {$up * $tank_bar}]
    side_rect $side m4 $outer [expr {$up * ($cap_side / 2.0 - 0.2)}] [expr {$fixed_inner + 0.3}] [expr {$up * 7.0}]
    side_via $side via4 [expr {$outer - 1.0}] [expr {$up * 7.6}] [expr {$pair_rail - 1.5}] [expr {$up * 8.78}]
    side_rect $side m5 [expr {$outer - 0.85}] [expr {$up * 7.0}] [expr {$pair_rail - 1.8}] [expr {$up * 10.5}]

    # Drop a metal5 strap over the top plate to the bank bus
    side_rect $side m5 [expr {$x - 2.0}] [lindex $tank_bus 0] [expr {$x + 2.0}] 10.5
    return $x
}

# Stack the bank units in columns, bits from the top
# The units of a bit share one bottom plate sheet, so they can sit 0.84 um apart, and bits keep 1.34 um from foreign metal3.
proc bank_columns {side net bits unit_side column_units} {
    global bank_top first_column tank_bus sheet upper
    foreach kind {float ground} {
        set w [dict get $unit_side $kind]
        set cell [mim $w]
        set columns {}
        set column {}
        for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
            set units [expr {1 << $bit}]
            if {[llength $column] + $units > $column_units && [llength $column]} {
                lappend columns $column
                set column {}
            }
            for {set i 0} {$i < $units} {incr i} {
                lappend column $bit
                if {[llength $column] == $column_units} {
                    lappend columns $column
                    set column {}
                }
            }
        }
        if {[llength $column]} {lappend columns $column}

        # Place each column
        set x [dict get $first_column $kind]
        set previous ""
        set spans {}
        foreach column $columns {
            if {$previous ne ""} {
                set x [expr {$x + $w + ([lindex $column 0] == $previous ? 1.75 : 3.0)}]
            }
            set top $bank_top
            set last [lindex $column 0]
            foreach bit $column {
                if {$bit != $last} {
                    set top [expr {$top - 0.7}]
                    dict set upper $last 1
                    set last $bit
                }
                set y [expr {$top - $w / 2.0}]
                set index [expr {[dict exists $spans $bit] ? [llength [dict get $spans $bit]] / 3 : 0}]
                cap $cell xc[string index $kind 0][tag $net]${bit}_$index $side $x $y
                dict lappend spans $bit $x [expr {$y - $w / 2.0 - 0.2}] [expr {$y + $w / 2.0 + 0.2}]
                set top [expr {$top - $w - 0.84}]
            }
            set previous [lindex $column end]

            # Lift the column's top plates
            side_rect $side m4 [expr {$x - 0.8}] [expr {$top + 1.34}] [expr {$x + 0.8}] [expr {$bank_top + 1.5}]
            side_via $side via4 [expr {$x - 0.59}] [expr {$bank_top + 0.2}] [expr {$x + 0.59}] [expr {$bank_top + 1.38}]
        }

        # Merge each bit's bottom plates
        dict for {bit span} $spans {
            set x1 1e9; set x2 -1e9; set y1 1e9; set y2 -1e9
            foreach {x low high} $span {
                set x1 [expr {min($x1, $x - $w / 2.0 - 0.2)}]
                set x2 [expr {max($x2, $x + $w / 2.0 + 0.2)}]
                set y1 [expr {min($y1, $low)}]
                set y2 [expr {max($y2, $high)}]
            }
            side_rect $side m3 $x1 $y1 $x2 $y2
            dict set sheet $kind$bit [list $x1 $y1 $x2 $y2]
        }
    }

    # Join the column tops on a metal5 bus
    # A metal5 plane over the bank would couple into every bottom plate contact, so metal5 stays above the columns.
    side_rect $side m5 1.2 [lindex $tank_bus 0] 42.0 [lindex $tank_bus 1]
}

# Draw one bit's switches, resistors and plate routes
proc bank_bit {side net bit places switch_w resistor_l} {
    global tracks resistor_y switch_y switch_rows series_top series_pitch sheet upper bank_bits gate_l
    set units [expr {1 << $bit}]
    set head_top [expr {$resistor_y + $resistor_l / 2.0 + 1.0}]
    set head_bottom [expr {$resistor_y - $resistor_l / 2.0 - 1.0}]
    set resistor [device sky130_fd_pr__res_high_po_0p35 w 0.35 l $resistor_l [outer_tap $side] 100]
    set series_y [expr {$series_top - ($bank_bits - 1 - $bit) * $series_pitch}]
    set landing [expr {$series_y - $side * 1.0}]
    set from_top [dict exists $upper $bit]

    # Place the plate bias resistors
    foreach kind {float ground} {
        set d [dict get $places $kind]
        set x [expr {$side * $d}]
        place $resistor xr[string index $kind 0][tag $net]$bit $x $resistor_y
        set track_y [dict get $tracks B$bit]
        rect m1 [expr {$x - 0.15}] [expr {$head_bottom - 0.5}] [expr {$x + 0.15}] $track_y
        via via1 [expr {$x - 0.13}] [expr {$track_y - 0.13}] [expr {$x + 0.13}] [expr {$track_y + 0.13}] {0.03 0.06}
        set ring [expr {$x + $side * 0.74}]
        via via1 [expr {$ring - 0.13}] [expr {$resistor_y - 12.3}] [expr {$ring + 0.13}] [expr {$resistor_y - 12.04}] {0.03 0.06}
        rect m2 [expr {$ring - 0.2}] [expr {$resistor_y - 12.2}] [expr {$ring + 0.2}] -59.5

        # Bring the plate down to the resistor head
        # A bit stacked above another runs down its own column on metal2, because metal3 there would pass too close to the lower plate.
        lassign [dict get $sheet $kind$bit] x1 y1 x2 y2
        if {$from_top} {
            side_rect $side m3 [expr {$d - 0.3}] [expr {$y2 - 0.4}] [expr {$d + 0.3}] [expr {$y2 + 0.55}]
            side_via $side via2 [expr {$d - 0.14}] [expr {$y2 + 0.1}] [expr {$d + 0.14}] [expr {$y2 + 0.38}]
            side_rect $side m2 [expr {$d - 0.3}] [expr {$y2 + 0.44}] [expr {$d + 0.3}] [expr {$head_top - 0.3}]
            via via1 [expr {$x - 0.13}] [expr {$head_top - 0.13}] [expr {$x + 0.13}] [expr {$head_top + 0.13}] {0.03 0.06}
        } else {
            side_rect $side m3 [expr {$d - 0.3}] $head_top [expr {$d + 0.3}] $y1
            head_via $x $head_top
            if {$d + 0.3 < $x1} {
                side_rect $side m3 [expr {$d - 0.3}] [expr {$y1 - 0.6}] [expr {$x1 + 0.3}] $y1
            }
        }
    }

    # Place the grounding switch
    set sd [dict get $places switch]
    set sx [expr {$side * $sd}]
    set sy [expr {$switch_y - [dict get $places row] * $switch_rows}]
    set cell [device sky130_fd_pr__nfet_01v8 w $switch_w l $gate_l nf $units viagb 100]
    place $cell xswg[tag $net]$bit $sx $sy
    lassign [dict get $places gates] gate1 gate2
    strap $sx $sy $units $switch_w [expr {$side * $gate1}] [expr {$side * $gate2}]
    set gx [expr {$side * [dict get $places gate]}]
    gate_via $gx $sy $switch_w
    drop $gx [expr {$sy - $switch_w / 2.0 - 0.5}] bb$bit

    # Tie the source and ring to the ground rail
    set half [expr {$switch_w / 2.0}]
    set edge [dict get $places edge]
    side_rect $side m2 $sd [expr {$sy - $half + 0.2}] $edge [expr {$sy - 0.35}]
    side_rect $side m1 $sd [expr {$sy - $half - 0.9}] $edge [expr {$sy - $half - 0.67}]
    set rail [expr {$side * [dict get $places rail]}]
    via via1 [expr {$rail - 0.13}] [expr {$sy - $half - 0.915}] [expr {$rail + 0.13}] [expr {$sy - $half - 0.655}] {0.06 0.03}
    rect m2 [expr {$rail - 0.25}] [expr {$sy - $half + 0.2}] [expr {$rail + 0.25}] -59.5

    # Join the grounded plate to the switch drain
    set gd [dict get $places ground]
    set y1 [lindex [dict get $sheet ground$bit] 1]
    if {[dict exists $places riser]} {
        set rd [dict get $places riser]
        set top [expr {$sy + $half - 0.68}]
        side_rect $side m3 [expr {$rd - 0.3}] $top [expr {$rd + 0.3}] $y1
        dot via2 [expr {$side * $rd}] $top
    } else {
        set jog [dict get $places jog]
        if {!$from_top} {
            side_rect $side m3 [expr {$gd - 0.3}] $jog [expr {$gd + 0.3}] $head_top
            dot via2 [expr {$side * $gd}] $jog
        }
        side_rect $side m2 [expr {$gd - 0.3}] [expr {$jog - 0.3}] [expr {$sd - 0.2}] [expr {$jog + 0.3}]
    }

    # Join the floating plate to the series switch
    set fd [dict get $places float]
    if {[dict exists $places float_riser]} {
        set rd [dict get $places float_riser]
        side_rect $side m3 [expr {$rd - 0.3}] [lindex [dict get $sheet float$bit] 1] [expr {$rd + 0.3}] [expr {$landing - 0.2}]
        dot via2 [expr {$side * $rd}] $landing
    } elseif {$from_top} {
        side_rect $side m2 [expr {$fd - 0.3}] $head_top [expr {$fd + 0.3}] [expr {$landing - 0.3}]
        side_rect $side m2 $fd [expr {$landing - 0.3}] [strap_edge $units] [expr {$landing + 0.3}]
    } else {
        side_rect $side m3 [expr {$fd - 0.3}] $head_top [expr {$fd + 0.3}] [expr {$landing - 0.2}]
        dot via2 [expr {$side * $fd}] $landing
        side_rect $side m2 $fd [expr {$landing - 0.3}] [strap_edge $units] [expr {$landing + 0.3}]
    }
}

# Draw a varactor group: coupling caps, varactors and their well resistors
proc varactor_group {side net top sections places varactor_l resistor_l} {
    global gate_drop feed_drop varactor_drop well_drop bias_drops well_resistor_x bias_head_x tank_bus
    set varactor_y [expr {$top - $varactor_drop}]
    set well_y [expr {$top - $well_drop}]
    set feed_y [expr {$top - $feed_drop}]
    set count [dict size $sections]

    # Place the coupling capacitors
    foreach {j size} $sections {
        set w [lindex $size 0]
        set d [lindex [dict get $places $j] 0]
        set y [expr {$top - $w / 2.0}]
        cap [mim $w] xcc[tag $net]$j $side $d $y
        side_rect $side m4 [expr {$d - 0.8}] [expr {$y + $w / 2.0 - 0.5}] [expr {$d + 0.8}] [expr {$top + 1.5}]
        side_via $side via4 [expr {$d - 0.59}] [expr {$top + 0.2}] [expr {$d + 0.59}] [expr {$top + 1.38}]
    }

    # Join the section plates to the tank bus
    side_rect $side m5 5.6 [expr {$top + 0.05}] 42.0 [expr {$top + 1.65}]
    side_rect $side m5 40.3 [expr {$top + 0.05}] 42.0 [lindex $tank_bus 1]

    # Place the varactors
    set gate_y [expr {$top - $gate_drop}]
    side_rect $side m2 0 [expr {$gate_y - 0.2}] 42.8 [expr {$gate_y + 0.2}]
    set resistor [device sky130_fd_pr__res_high_po_0p35 w 0.35 l $resistor_l nx $count [outer_tap $side] 100]
    place $resistor xrw[tag $net] [expr {$side * $well_resistor_x}] $well_y [expr {$side < 0 ? 90 : 270}]
    set row 0
    foreach {j size} $sections {
        lassign $size w finger_w nf bias
        lassign [dict get $places $j] cap_d varactor_d tab jog landing
        set x [expr {$side * $varactor_d}]
        set cell [device sky130_fd_pr__pfet_01v8_lvt w $finger_w l $varactor_l nf $nf [outer_tap $side] 100]
        place $cell xvar[tag $net]$j $x $varactor_y
        varactor_strap $side $x $varactor_y $nf $finger_w
        set gate_x [expr {$x + $side * 0.45}]
        set gy [expr {$finger_w / 2.0 + 0.365}]
        dot via2 $gate_x [expr {$varactor_y + $gy}]
        dot via2 $gate_x [expr {$varactor_y - $gy}]
        rect m3 [expr {$gate_x - 0.2}] [expr {$varactor_y - $gy - 0.2}] [expr {$gate_x + 0.2}] [expr {$varactor_y + $gy + 0.2}]
        rect m2 [expr {$gate_x - 0.2}] [expr {$varactor_y + $gy}] [expr {$gate_x + 0.2}] $gate_y
        set well_x [expr {$x - $side * 0.45}]
        dot via2 $well_x $varactor_y

        # Feed the well from its capacitor above and its resistor row below
        set row_y [expr {$well_y + (($count - 1) / 2.0 - $row) * 0.83}]
        set tab_x [expr {$side * $tab}]
        set land_x [expr {$side * $landing}]
        set jog_y [expr {$top - $jog}]
        wire [list $tab_x [expr {$top - $w - 0.1}] $tab_x $feed_y $well_x $feed_y $well_x $jog_y $land_x $jog_y $land_x $row_y]
        turned_head $land_x $row_y

        # Take the far head to the well bias line
        set head_x [expr {$side * ($bias_head_x + 0.7 * $row)}]
        set line_y [expr {$top - [dict get $bias_drops $bias]}]
        turned_head $head_x $row_y
        rect m3 [expr {$head_x - 0.2}] [expr {$line_y - 0.2}] [expr {$head_x + 0.2}] $row_y
        dot via2 $head_x $line_y
        incr row
    }

    # Ground the well resistor ring
    side_rect $side m1 44.33 [expr {$well_y + 1.455}] 43.0 [expr {$well_y + 1.685}]
    side_via $side via1 44.07 [expr {$well_y + 1.44}] 44.33 [expr {$well_y + 1.7}] {0.03 0.03}
}

# Place a string filter capacitor, top plate down to its bias line
proc filter_half {side net top cap_side} {
    global filter_drop bias_drops
    set y [expr {$top - $filter_drop}]
    cap [mim $cap_side] xc$net $side 36.6 $y
    set riser [expr {$side * 36.0}]
    set line_y [expr {$top - [dict get $bias_drops $net]}]
    rect m4 [expr {$riser - 0.8}] [expr {$y - 7.0}] [expr {$riser + 0.8}] [expr {$y - 4.6}]
    via via3 [expr {$riser - 0.16}] [expr {$y - 6.8}] [expr {$riser + 0.16}] [expr {$y - 6.48}]
    rect m3 [expr {$riser - 0.23}] [expr {$line_y - 0.2}] [expr {$riser + 0.23}] [expr {$y - 6.41}]
    dot via2 $riser $line_y

    # Ground the bottom plate at the edge rail
    side_rect $side m3 44.45 [expr {$y - 0.5}] 43.1 [expr {$y + 0.5}]
    side_via $side via2 44.02 [expr {$y - 0.4}] 44.38 [expr {$y + 0.4}]
}

# Draw one tank half: pair, fixed capacitor, bank and varactor group
proc tank_half {side net filter_net} {
    global pair_fingers pair_finger_w fixed_side bank_bits unit_side column_units bank_places
    global ground_switch_w plate_resistor_l main_top main_sections main_places varactor_l well_resistor_l
    global filter_side cell_bottom cell_half
    puts "vco_core: tank half $net"
    pair_half $side $net $pair_fingers $pair_finger_w
    set fixed_x [fixed_half $side $net $fixed_side]
    bank_columns $side $net $bank_bits $unit_side $column_units
    foreach {bit places} $bank_places {
        bank_bit $side $net $bit $places $ground_switch_w $plate_resistor_l
    }

    # Run the pair ground rail down
    side_rect $side m2 21.0 -59.5 20.0 -8.0

    # Place the varactor group and its filter capacitor
    varactor_group $side $net $main_top $main_sections $main_places $varactor_l $well_resistor_l
    filter_half $side $filter_net $main_top $filter_side

    # Run the edge ground rail
    side_rect $side m2 $cell_half $cell_bottom [expr {$cell_half - 0.5}] -68.4
    side_rect $side m3 $cell_half -68.96 [expr {$cell_half - 0.5}] -59.8
    side_via $side via2 44.38 -60.14 44.02 -59.86
    side_via $side via2 44.38 -68.9 44.02 -68.62
    return $fixed_x
}

load vco_core -silent
box values 0 0 0 0

# Lay the bit and supply tracks
foreach {net y} $tracks {
    set half [expr {$net eq "VSS" ? 0.6 : ($net eq "VDD" ? 0.4 : 0.2)}]
    rect m2 -$cell_half [expr {$y - $half}] $cell_half [expr {$y + $half}]
}

# Draw both tank halves
set upper {}
set fixed_x [tank_half -1 TP vbias1]
tank_half 1 TN vbias2

# Stack the series switches
puts "vco_core: series switches and inverters"
foreach {bit bars} $series_gates {
    set nf [expr {1 << $bit}]
    set y [expr {$series_top - ($bank_bits - 1 - $bit) * $series_pitch}]
    place [device sky130_fd_pr__nfet_01v8 w $series_switch_w l $gate_l nf $nf viagb 100] xswf$bit 0 $y
    strap 0 $y $nf $series_switch_w {*}$bars
    set bb_x [dict get $series_bb $bit]
    gate_via $bb_x $y $series_switch_w
    drop $bb_x [expr {$y - $series_switch_w / 2.0 - 0.5}] bb$bit
    rect m1 -5.45 [expr {$y - $series_switch_w / 2.0 - 0.9}] 0 [expr {$y - $series_switch_w / 2.0 - 0.67}]
}
rect m1 -5.45 -60.0 -5.15 -33.84
via via1 -5.43 -60.13 -5.17 -59.87 {0.03 0.06}

# Place the bit inverters
# Offset the inverter cells, because the generator moves a device with one gate contact inside its cell.
set inverter_pfet [device sky130_fd_pr__pfet_01v8 w $inverter_pfet_w l $gate_l nf 1 topc 0 viagt 100]
set inverter_nfet [device sky130_fd_pr__nfet_01v8 w $inverter_nfet_w l $gate_l nf 1 botc 0 viagb 100]
for {set bit 0} {$bit < $bank_bits} {incr bit} {
    set x [expr {(($bank_bits - 1) / 2.0 - $bit) * $inverter_pitch}]
    place $inverter_pfet xinvp$bit $x -54.48
    place $inverter_nfet xinvn$bit $x -57.745
    rect m1 [expr {$x - 0.145}] -57.3 [expr {$x + 0.145}] -55.2
    rect m1 [expr {$x - 0.5}] -56.4 $x -56.08
    via via1 [expr {$x - 0.63}] -56.37 [expr {$x - 0.37}] -56.11
    dot via2 [expr {$x - 0.5}] -56.24
    drop [expr {$x - 0.5}] -56.3 B$bit
    via via1 [expr {$x + 0.09}] -54.65 [expr {$x + 0.35}] -53.95 {0 0.03}
    via via1 [expr {$x + 0.09}] -58.03 [expr {$x + 0.35}] -57.77 {0 0.03}
    rect m2 [expr {$x + 0.07}] -58.06 [expr {$x + 0.37}] -53.92
    rect m2 [expr {$x + 0.07}] -56.0 [expr {$x + 0.8}] -55.6
    dot via2 [expr {$x + 0.5}] -55.8
    rect m1 [expr {$x - 0.335}] -53.8 [expr {$x - 0.105}] -53.3
    rect m1 [expr {$x - 0.335}] -58.6 [expr {$x - 0.105}] -58.15
}
rect nwell -4.7 -55.9 4.7 -53.06
rect m1 -4.4 -53.44 5.4 -53.21
rect m1 4.8 -53.55 5.4 -53.09
via via1 4.97 -53.45 5.23 -53.19
dot via2 5.1 -53.32
drop 5.1 -53.35 VDD
rect m1 -5.45 -58.74 4.4 -58.51

# Place the isolation resistor
puts "vco_core: bias string"
set isolation_y [expr {$main_top - $isolation_drop}]
set gate_y [expr {$main_top - $gate_drop}]
place [device sky130_fd_pr__res_high_po_0p35 w 0.35 l $isolation_l viagl 100] xriso 0 $isolation_y
via via1 -0.13 [expr {$isolation_y + 4.5}] 0.13 [expr {$isolation_y + 4.76}] {0.03 0.06}
rect m2 -0.2 [expr {$isolation_y + 4.5}] 0.2 $gate_y
via via1 -0.13 [expr {$isolation_y - 4.4}] 0.13 [expr {$isolation_y - 4.14}] {0.03 0.06}
dot via2 0 [expr {$isolation_y - 4.27}]
set well_y [expr {$main_top - $well_drop}]
rect m1 -5.1 [expr {$well_y + 1.455}] -0.625 [expr {$well_y + 1.685}]

# Lay the bias lines
foreach {net depth} $bias_drops {
    set y [expr {$main_top - $depth}]
    rect m2 [expr {$net eq "VDD" ? -42.5 : -42.8}] [expr {$y - 0.2}] [expr {$net eq "VDD" ? 43.7 : 42.8}] [expr {$y + 0.2}]
}
rect m2 43.2 $cell_bottom 43.7 [dict get $tracks VDD]

# Chain the string resistors from the left edge
set head -41.45
set taps {}
foreach {name left right} {top VDD vbias2 mid vbias2 vbias1 bot vbias1 vfoot} {
    set l [dict get $string_l $name]
    set x [expr {$head + $l / 2.0 + 1.0}]
    place [device sky130_fd_pr__res_high_po_0p35 w 0.35 l $l viagl 100] xrdiv$name $x $string_y 90
    set foot [expr {$x + $l / 2.0 + 1.0}]
    lappend taps $head $left
    if {$right ne "vfoot"} {lappend taps $foot $right}
    set head [expr {$foot + 3.875}]
}
rect m1 -44.33 [expr {$string_y + 0.625}] 44.33 [expr {$string_y + 0.855}]
foreach side {-1 1} {
    side_via $side via1 44.33 [expr {$string_y + 0.61}] 44.07 [expr {$string_y + 0.87}] {0.03 0.03}
}
foreach {x net} $taps {
    set line_y [expr {$main_top - [dict get $bias_drops $net]}]
    turned_head $x $string_y
    rect m3 [expr {$x - 0.2}] $string_y [expr {$x + 0.2}] [expr {$line_y - 0.2}]
    dot via2 $x $line_y
}

# Place the string switch turned at the end of the string
place [device sky130_fd_pr__nfet_01v8 w $enable_switch_w l $gate_l nf 1 botc 0 viagb 100] xdivsw 37.4 $string_y 90
rect m1 34.655 [expr {$string_y + 0.105}] 35.3 [expr {$string_y + 0.335}]
via via1 36.5 [expr {$string_y - 0.35}] 36.76 [expr {$string_y - 0.09}] {0.06 0}
via via1 [expr {$foot - 0.13}] [expr {$string_y - 0.13}] [expr {$foot + 0.13}] [expr {$string_y + 0.13}] {0.06 0.03}
rect m2 [expr {$foot - 0.2}] [expr {$string_y - 0.38}] 36.82 [expr {$string_y + 0.16}]
rect m1 39.4 [expr {$string_y - 0.145}] 40.9 [expr {$string_y + 0.145}]
via via1 40.5 [expr {$string_y - 0.13}] 40.76 [expr {$string_y + 0.13}] {0.06 0.03}
rect m2 40.43 $cell_bottom 40.83 [expr {$string_y + 0.19}]

# Bring VCTRL down
rect m3 -0.2 $cell_bottom 0.2 [expr {$isolation_y - 4.13}]

# Label the ports
pin TP m5 [expr {-$fixed_x - 2.0}] 9.5 [expr {-$fixed_x + 2.0}] 10.5
pin TN m5 [expr {$fixed_x - 2.0}] 9.5 [expr {$fixed_x + 2.0}] 10.5
pin VCTRL m3 -0.2 $cell_bottom 0.2 [expr {$cell_bottom + 0.5}]
for {set bit 0} {$bit < $bank_bits} {incr bit} {
    set y [dict get $tracks B$bit]
    pin B$bit m2 -$cell_half [expr {$y - 0.2}] -43.6 [expr {$y + 0.2}]
}
pin EN m2 40.43 $cell_bottom 40.83 [expr {$cell_bottom + 0.5}]
pin VDD m2 43.2 $cell_bottom 43.7 [expr {$cell_bottom + 0.5}]
pin VSS m2 -$cell_half $cell_bottom [expr {0.5 - $cell_half}] [expr {$cell_bottom + 0.5}]

# Write the layout
puts "vco_core: writing"
select top cell
writeall force
gds write vco_core.gds
quit -noprompt
