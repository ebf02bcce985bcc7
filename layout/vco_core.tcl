# vco_core layout

units internal
box values 0 0 0 0
drc off

# Device sizes, um
set gate_l 0.15
set pair_finger_w 4
set pair_fingers 40
set fixed_side 2
set bank_bits 4
set unit_side {float 2.3 ground 2.96}
set ground_switch_w 10.2
set series_switch_w 3.8
set plate_resistor_l 20
set inverter_pfet_w 1
set inverter_nfet_w 0.5

# Varactor sections: coupling cap side, fingers and well
# A varactor wider than split_fingers is drawn as equal parts on consecutive rows.
set varactor_finger_w 0.5
set varactor_l 0.35
set split_fingers 48
set main_sections {1 {10.36 40 vwell1} 2 {8.67 28 vwell3} 3 {8.67 28 vwell5} 4 {9.26 32 vwell7} 5 {13.9 72 vwell10}}
set main_cap_rows {{1 2 3} {4 5}}
set tracking_sections {f1 {6.13 14 vwell3} g1 {11.11 46 vwell3} f2 {6.95 18 vwell5} g2 {11.58 50 vwell5} f3 {7.68 22 vwell9} g3 {12.9 62 vwell9}}
set tracking_cap_rows {{f1 g1} {f2 g2} {f3 g3}}
set well_resistor_l 33
set feed_resistor_l 50
set hold_side 5
set well_cap_side 10
set isolation_l 5.5

# Varactor bias
set string_units 12
set string_l 7.5
set wells {1 3 5 7 9 10}
set well_cap_rows {{1 7} {3 9} {5 10}}
set reference_units 3
set reference_l 100
set reference_split 4
set mirror_w 8
set mirror_l 1
set mirror_fingers 4
set replica_w 4
set replica_l 0.35
set replica_fingers 8
set junction_w 4
set junction_l 0.35
set junction_fingers 8
set enable_switch_w 4

# Pair and fixed capacitors, um from the centre line
set pair_x 10.17
set pair_row 2.785
set pair_rail 21.3
set tank_bar [expr {$pair_row + 6.4}]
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

# Varactor bands below the bank, from the top of the former spare band
set cap_inner 0.8
set cap_gap 3.05
set cap_row_gap 2.6
set track_top -70.0
set row_pitch 4.0
set riser {40.3 42.0}
set array_centre 21.5
set array_pitch 0.83
set well_cap_inner 1.6

# Well lines run down the edges on metal3, and the supply comes down on metal4 at the right edge
# The supply keeps 1.5 um from the TN metal5 riser, because nearer it couples TN to VDD more than TP.
set spine_x {vwell1 39.95 vwell3 40.65 vwell5 41.35 vwell7 42.05 vwell9 42.75 vwell10 43.45}
set supply_x {43.5 44.4}

# Bias block: devices above and below a channel of lines
set upper_places {xrref -33.5 xmref -24.4 xmsrc1 -16.3 xmsrc3 -8.2 xmsrc5 4.9 xmsrc7 13.0 xmsrc9 21.1 xmsrc10 29.2 xdivsw 36.5}
set lower_places {xrdiv -32.0 xrep1 -21.7 xrep3 -13.6 xrep5 -5.5 xrep7 2.6 xrep9 10.7 xrep10 18.8 xdiode 26.9}
set channel_pitch 0.7
set lines {VSS VDD pref vwell1 vwell3 vwell5 vwell7 vwell9 vwell10 vfoot vjunc vdiv1 vdiv3 vdiv5 vdiv7 vdiv9 vdiv10}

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

# Place a row of caps, joining tank caps to a metal5 bus above the row
# A well cap lifts its top plate over its own bottom plate contact to the well spine.
proc cap_row {side top entries inner} {
    global cap_gap riser spine_x cell_half
    set edge $inner
    set places {}
    set first ""
    foreach {name w net} $entries {
        set d [expr {$edge + $w / 2.0}]
        cap [mim $w] $name $side $d [expr {$top - $w / 2.0}]
        set edge [expr {$edge + $w + $cap_gap}]
        lappend places $d
        if {$net eq "tank"} {
            side_rect $side m4 [expr {$d - 0.8}] [expr {$top - 0.5}] [expr {$d + 0.8}] [expr {$top + 1.5}]
            side_via $side via4 [expr {$d - 0.59}] [expr {$top + 0.2}] [expr {$d + 0.59}] [expr {$top + 1.38}]
            if {$first eq ""} {set first $d}
            continue
        }
        set outer [expr {$d + $w / 2.0}]
        set pad [expr {[lindex $spine_x 1] - 0.9}]
        side_rect $side m4 [expr {$outer - 2.0}] [expr {$top - 0.5}] [expr {$outer - 0.4}] [expr {$top + 1.1}]
        side_rect $side m4 [expr {$outer - 2.0}] [expr {$top + 0.5}] [expr {$pad + 0.23}] [expr {$top + 1.1}]
        side_via $side via3 [expr {$pad - 0.16}] [expr {$top + 0.64}] [expr {$pad + 0.16}] [expr {$top + 0.96}]
        side_rect $side m3 [expr {$pad - 0.25}] [expr {$top + 0.55}] [expr {$pad + 0.25}] [expr {$top + 1.05}]
        set x [expr {$side * $pad}]
        dot via2 $x [expr {$top + 0.8}]
        set spine [expr {$side * [dict get $spine_x $net]}]
        rect m2 $x [expr {$top + 0.6}] $spine [expr {$top + 1.0}]
        dot via2 $spine [expr {$top + 0.8}]

        # Ground the bottom plate at the edge rail
        set contact [expr {$side * ($outer + 1.41)}]
        dot via2 $contact [expr {$top - $w / 2.0}]
        rect m2 $contact [expr {$top - $w / 2.0 - 0.2}] [expr {$side * $cell_half}] [expr {$top - $w / 2.0 + 0.2}]
    }
    if {$first ne ""} {
        side_rect $side m5 [expr {$first - 0.8}] [expr {$top + 0.05}] [lindex $riser 1] [expr {$top + 1.65}]
    }
    return $places
}

# Place a varactor on its row and strap it
# Diffusion, ring and well are one node, so a metal1 sheet over the fingers joins them. The gate bar runs on metal2 to the centre line.
proc varactor {side name d y nf route} {
    global varactor_finger_w varactor_l
    set half [expr {$nf * 0.32 + 0.835}]
    set x [expr {$side * min(max($d, 0.68 + $half), 43.0 - $half)}]
    place [device sky130_fd_pr__pfet_01v8_lvt w $varactor_finger_w l $varactor_l nf $nf viagl 100 viagr 100] $name $x $y
    set reach [expr {$nf * 0.32 + 0.6}]
    rect m1 [expr {$x - $reach}] [expr {$y - 0.25}] [expr {$x + $reach}] [expr {$y + 0.25}]
    set span [expr {($nf - 1) * 0.32 + 0.155}]
    foreach sign {1 -1} {
        set mid [expr {$y + $sign * 0.585}]
        via via1 [expr {$x - $span + 0.03}] [expr {$mid - 0.13}] [expr {$x + $span - 0.03}] [expr {$mid + 0.13}] 0.03
    }
    foreach end {-1 1} {
        set edge [expr {$x + $end * $span}]
        rect m2 $edge [expr {$y - 0.745}] [expr {$edge - $end * 0.3}] [expr {$y + 0.745}]
    }
    rect m2 [expr {$x - $side * $span}] [expr {$y + 0.425}] 0 [expr {$y + 0.745}]

    # Land the well route
    set rx [expr {$side * $route}]
    via via1 [expr {$rx - 0.13}] [expr {$y - 0.13}] [expr {$rx + 0.13}] [expr {$y + 0.13}]
    dot via2 $rx $y
}

# Place a side's well resistors, turned, and ground their ring
proc well_array {side name y count} {
    global well_resistor_l array_centre array_pitch cell_half
    set cell [device sky130_fd_pr__res_high_po_0p35 w 0.35 l $well_resistor_l nx $count [outer_tap $side] 100]
    place $cell $name [expr {$side * $array_centre}] $y [expr {$side < 0 ? 90 : 270}]
    set half [expr {($count - 1) / 2.0 * $array_pitch + 0.825}]
    side_rect $side m1 [expr {$array_centre + $well_resistor_l / 2.0 + 2.0}] [expr {$y + $half - 0.2}] [expr {$cell_half - 0.12}] [expr {$y + $half + 0.03}]
    side_via $side via1 [expr {$cell_half - 0.38}] [expr {$y + $half - 0.215}] [expr {$cell_half - 0.12}] [expr {$y + $half + 0.045}] {0.03 0.03}
}

# Join one row of a well array to its section route and its well spine
proc well_row {side y route well} {
    global well_resistor_l array_centre spine_x
    set near [expr {$side * ($array_centre - $well_resistor_l / 2.0 - 1.0)}]
    set far [expr {$side * ($array_centre + $well_resistor_l / 2.0 + 1.0)}]
    set rx [expr {$side * $route}]
    set spine [expr {$side * [dict get $spine_x $well]}]
    foreach {head end} [list $near $rx $far $spine] {
        via via1 [expr {$head - 0.13}] [expr {$y - 0.13}] [expr {$head + 0.13}] [expr {$y + 0.13}] {0.06 0.03}
        rect m2 [expr {min($head, $end) - 0.2}] [expr {$y - 0.2}] [expr {max($head, $end) + 0.2}] [expr {$y + 0.2}]
        dot via2 $end $y
    }
}

# Run a metal3 route down from one point to another
proc route {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# Check that a route keeps clear of the routes already chosen
# A route is also kept 2.5 um off the centre line, where its varactor's gate bar ends.
proc clear {x used} {
    foreach u $used {
        if {abs($u - $x) < 0.75} {return 0}
    }
    return 1
}

# Count the drawn parts of a varactor
proc parts {nf} {
    return [expr {int(ceil($nf / double($::split_fingers)))}]
}

# Lay out a varactor band from its sizes: cap rows, varactor rows and the well array
proc band_plan {top cap_rows sections} {
    global cap_row_gap row_pitch array_pitch
    set tops {}
    set y $top
    set rows 0
    foreach row $cap_rows {
        lappend tops $y
        set w 0
        foreach name $row {
            lassign [dict get $sections $name] size nf
            set w [expr {max($w, $size)}]
            incr rows [parts $nf]
        }
        set bottom [expr {$y - $w}]
        set y [expr {$bottom - $cap_row_gap}]
    }
    set turn [expr {$bottom - 1.6}]
    set rows_top [expr {$turn - 1.6}]
    set count [llength [concat {*}$cap_rows]]
    set half [expr {($count - 1) / 2.0 * $array_pitch + 0.825}]
    set array [expr {$rows_top - ($rows - 1) * $row_pitch - 2.345 - $half}]
    return [dict create tops $tops turn $turn rows_top $rows_top rows $rows array $array count $count bottom [expr {$array - $half}]]
}

# Draw one side of a varactor band, returning each varactor row and its section
# A section above the last cap row reaches its varactor on metal2 under the rows below, because metal3 there would meet a lower plate.
proc varactor_band {side net plan cap_rows sections prefix} {
    global cap_inner row_pitch array_pitch
    set t [tag $net]
    set tops [dict get $plan tops]
    set turn [dict get $plan turn]
    set placed {}
    foreach row $cap_rows top $tops {
        set entries {}
        foreach name $row {
            lappend entries xc$prefix[string range $name 0 end-1]$t[string index $name end] [lindex [dict get $sections $name] 0] tank
        }
        foreach name $row d [cap_row $side $top $entries $cap_inner] {
            dict set placed $name [list $d $top]
        }
    }

    # Choose each section's route, lowest cap row first
    set routes {}
    set used {}
    foreach row [lreverse $cap_rows] {
        foreach name $row {
            lassign [dict get $placed $name] d top
            set w [lindex [dict get $sections $name] 0]
            if {$top == [lindex $tops end]} {
                dict set routes $name [list $d [expr {$top - $w - 0.1}]]
                lappend used $d
                continue
            }
            foreach offset {-3.0 -2.0 2.0 3.0 -1.0 1.0 0.0} {
                set x [expr {$d + $offset}]
                if {abs($offset) <= $w / 2.0 - 0.6 && $x >= 2.5 && [clear $x $used]} break
            }
            lappend used $x
            set plate [expr {$top - $w - 0.3}]
            dot via2 [expr {$side * $x}] $plate
            side_rect $side m2 [expr {$x - 0.2}] $turn [expr {$x + 0.2}] $plate
            dot via2 [expr {$side * $x}] $turn
            dict set routes $name [list $x $turn]
        }
    }

    # Place the varactors, one row a part
    set row 0
    set gates {}
    foreach name [concat {*}$cap_rows] {
        lassign [dict get $sections $name] w nf
        set x [lindex [dict get $routes $name] 0]
        set count [parts $nf]
        for {set part 0} {$part < $count} {incr part} {
            set y [expr {[dict get $plan rows_top] - $row * $row_pitch}]
            set suffix [expr {$count > 1 ? "_$part" : ""}]
            varactor $side xv$prefix[string range $name 0 end-1]$t[string index $name end]$suffix $x $y [expr {$nf / $count}] $x
            lappend gates $y $name
            incr row
        }
    }

    # Place the well resistors and join each section
    set count [dict get $plan count]
    set array [dict get $plan array]
    well_array $side xr$prefix$t $array $count
    set index 0
    foreach name [concat {*}$cap_rows] {
        lassign [dict get $routes $name] x start
        set y [expr {$array + (($count - 1) / 2.0 - $index) * $array_pitch}]
        route [expr {$side * $x}] $start $y
        well_row $side $y $x [lindex [dict get $sections $name] 2]
        incr index
    }
    return $gates
}

# Draw one tank half: pair, fixed capacitor, bank and varactor bands
proc tank_half {side net} {
    global pair_fingers pair_finger_w fixed_side bank_bits unit_side column_units bank_places
    global ground_switch_w plate_resistor_l cell_bottom cell_half riser tank_bus
    global track_plan main_plan tracking_cap_rows tracking_sections main_cap_rows main_sections gate_rows
    puts "vco_core: tank half $net"
    pair_half $side $net $pair_fingers $pair_finger_w
    set fixed_x [fixed_half $side $net $fixed_side]
    bank_columns $side $net $bank_bits $unit_side $column_units
    foreach {bit places} $bank_places {
        bank_bit $side $net $bit $places $ground_switch_w $plate_resistor_l
    }

    # Run the pair ground rail down
    side_rect $side m2 21.0 -59.5 20.0 -8.0

    # Draw the tracking and main varactors and lift their buses to the tank bus
    puts "vco_core: varactors $net"
    set gate_rows [dict create tracking [varactor_band $side $net $track_plan $tracking_cap_rows $tracking_sections t]]
    dict set gate_rows main [varactor_band $side $net $main_plan $main_cap_rows $main_sections m]
    set lowest [lindex [dict get $main_plan tops] end]
    side_rect $side m5 [lindex $riser 0] [expr {$lowest + 0.05}] [lindex $riser 1] [lindex $tank_bus 1]

    # Run the edge ground rail
    side_rect $side m2 $cell_half $cell_bottom [expr {$cell_half - 0.5}] -68.4
    side_rect $side m3 $cell_half -68.96 [expr {$cell_half - 0.5}] -59.8
    side_via $side via2 44.38 -60.14 44.02 -59.86
    side_via $side via2 44.38 -68.9 44.02 -68.62
    return $fixed_x
}

# Plan the vertical stack from the sizes
set track_plan [band_plan $track_top $tracking_cap_rows $tracking_sections]
set feed_y [expr {[dict get $track_plan bottom] - 1.6}]
set feed_join [expr {$feed_y - 1.0}]
set hold_top [expr {$feed_join - 1.0}]
set hold_y [expr {$hold_top - $hold_side / 2.0}]
set main_plan [band_plan [expr {$hold_top - $hold_side - 2.2}] $main_cap_rows $main_sections]
set well_cap_top [expr {[dict get $main_plan bottom] - 2.0}]
set well_cap_bottom [expr {$well_cap_top - [llength $well_cap_rows] * ($well_cap_side + $cap_row_gap) + $cap_row_gap}]
set piece_l [expr {$reference_l / double($reference_split)}]
set reference_y [expr {$well_cap_bottom - 2.0 - $piece_l / 2.0 - 2.91}]
set channel_top [expr {$reference_y - $piece_l / 2.0 - 3.91}]
set upper_y [expr {$channel_top + 4.0}]
set channel_bottom [expr {$channel_top - ([llength $lines] - 1) * $channel_pitch}]
set lower_y [expr {$channel_bottom - 3.2}]
set string_y [expr {$channel_bottom - 1.0 - $string_l / 2.0 - 2.91}]
set cell_bottom [expr {$string_y - $string_l / 2.0 - 3.91}]

load vco_core -silent
box values 0 0 0 0

# Lay the bit and supply tracks
foreach {net y} $tracks {
    set half [expr {$net eq "VSS" ? 0.6 : ($net eq "VDD" ? 0.4 : 0.2)}]
    rect m2 -$cell_half [expr {$y - $half}] $cell_half [expr {$y + $half}]
}

# Draw both tank halves
set upper {}
set fixed_x [tank_half -1 TP]
tank_half 1 TN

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

# Join the varactor gate bars on the centre line
# The floating tracking gates and VTRK take one metal3 line each, just either side of the centre.
puts "vco_core: varactor gates"
set gate_x {f -0.35 g 0.35}
set first {}
foreach {y name} [dict get $gate_rows tracking] {
    set x [dict get $gate_x [string index $name 0]]
    dot via2 $x [expr {$y + 0.585}]
    if {![dict exists $first $x]} {dict set first $x [expr {$y + 0.585}]}
}
route -0.35 [dict get $first -0.35] $feed_y
route 0.35 [dict get $first 0.35] $hold_y
set main_rows [dict get $gate_rows main]
foreach {y name} $main_rows {
    dot via2 0 [expr {$y + 0.585}]
}

# Place the floating gate feed, VTRK end to the left
set feed_head [expr {$feed_resistor_l / 2.0 + 1.0}]
place [device sky130_fd_pr__res_high_po_0p35 w 0.35 l $feed_resistor_l viagl 100] xrtf 0 $feed_y 90
foreach head [list -$feed_head $feed_head] {
    via via1 [expr {$head - 0.13}] [expr {$feed_y - 0.13}] [expr {$head + 0.13}] [expr {$feed_y + 0.13}] {0.06 0.03}
}
rect m2 -0.55 [expr {$feed_y - 0.2}] [expr {$feed_head + 0.2}] [expr {$feed_y + 0.2}]
dot via2 -0.35 $feed_y
rect m1 -44.33 [expr {$feed_y + 0.625}] [expr {-$feed_head - 1.0}] [expr {$feed_y + 0.855}]
via via1 -44.33 [expr {$feed_y + 0.61}] -44.07 [expr {$feed_y + 0.87}] {0.03 0.03}

# Bring VTRK in on metal4 from the left edge and join it to the grounded gates
dot via2 -$feed_head $feed_y
via via3 [expr {-$feed_head - 0.16}] [expr {$feed_y - 0.16}] [expr {-$feed_head + 0.16}] [expr {$feed_y + 0.16}]
rect m3 [expr {-$feed_head - 0.25}] [expr {$feed_y - 0.25}] [expr {-$feed_head + 0.25}] [expr {$feed_y + 0.25}]
rect m4 -$cell_half [expr {$feed_y - 0.3}] [expr {-$feed_head + 0.2}] [expr {$feed_y + 0.3}]
route -$feed_head $feed_y $feed_join
dot via2 -$feed_head $feed_join
rect m2 [expr {-$feed_head - 0.2}] [expr {$feed_join - 0.2}] 0.55 [expr {$feed_join + 0.2}]
dot via2 0.35 $feed_join

# Place the VTRK hold cap beside the grounded gate line
cap [mim $hold_side] xctg 1 [expr {2.0 + $hold_side / 2.0}] $hold_y
rect m4 0.1 [expr {$hold_y - 0.8}] 2.6 [expr {$hold_y + 0.8}]
via via3 0.19 [expr {$hold_y - 0.16}] 0.51 [expr {$hold_y + 0.16}]
set contact [expr {2.0 + $hold_side + 1.41}]
dot via2 $contact $hold_y
rect m2 $contact [expr {$hold_y - 0.2}] $cell_half [expr {$hold_y + 0.2}]

# Place the well hold caps, one a side on each row
puts "vco_core: varactor bias"
set top $well_cap_top
foreach row $well_cap_rows {
    foreach side {-1 1} k $row {
        cap_row $side $top [list xcwell$k $well_cap_side vwell$k] $well_cap_inner
    }
    set top [expr {$top - $well_cap_side - $cap_row_gap}]
}

# Lay the lines, the well lines out to the spines and the ground line to the rails
proc line_y {net} {
    return [expr {$::channel_top - [lsearch $::lines $net] * $::channel_pitch}]
}
foreach net $lines {
    set y [line_y $net]
    set reach [expr {[string match vwell* $net] ? 43.65 : ($net eq "VSS" ? $cell_half : 39.5)}]
    rect m2 -$reach [expr {$y - 0.2}] $reach [expr {$y + 0.2}]
}
foreach {well x} $spine_x {
    foreach side {-1 1} {
        route [expr {$side * $x}] [expr {[dict get $track_plan array] + ([dict get $track_plan count] - 1) / 2.0 * $array_pitch}] [line_y $well]
        dot via2 [expr {$side * $x}] [line_y $well]
    }
}

# Bring the supply down on metal4 from the VDD track
# It lands on the VDD line inside the well spines and carries on down to the pin.
set supply 43.1
set landing [expr {[lindex $spine_x 1] - 1.05}]
set y [line_y VDD]
set track [dict get $tracks VDD]
rect m4 [lindex $supply_x 0] [expr {$y - 0.3}] [lindex $supply_x 1] $track
rect m4 [expr {$supply - 0.25}] [expr {$track - 0.3}] [lindex $supply_x 1] [expr {$track + 0.3}]
rect m4 $landing [expr {$y - 0.3}] [lindex $supply_x 1] [expr {$y + 0.3}]
foreach {x y} [list $supply $track $landing $y] {
    dot via2 $x $y
    via via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
route $landing [line_y VDD] $cell_bottom

# Run a metal3 drop from a device pad to its line
# Every drop is recorded, and a drop that would touch another net's drop stops the script.
set drops {}
proc to_line {x y net} {
    set line [line_y $net]
    foreach {ox low high onet} $::drops {
        if {$onet ne $net && abs($ox - $x) < 0.7 && min($y, $line) < $high && max($y, $line) > $low} {
            error "drop for $net at $x meets the drop for $onet"
        }
    }
    lappend ::drops $x [expr {min($y, $line)}] [expr {max($y, $line)}] $net
    dot via2 $x $y
    route $x $y $line
    dot via2 $x $line
}

# Take a pin in on metal4 from the left edge
proc edge_pin {x y} {
    dot via2 $x $y
    via via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
    rect m4 -$::cell_half [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
}

# Strap a pfet with the source on its ring
# Sources rise on metal2 to a bar above the ring, drains join on metal3, and the gate leaves from the lower gate bar.
proc source_fet {name x y w l nf source drain gate} {
    place [device sky130_fd_pr__pfet_01v8_lvt w [expr {$w / double($nf)}] l $l nf $nf viagl 100] $name $x $y
    set pitch [expr {$l + 0.29}]
    set h [expr {$w / double($nf) / 2.0}]
    set edge [expr {$nf * $pitch / 2.0}]
    set span [expr {($nf - 1) * $pitch / 2.0 + $l / 2.0 - 0.02}]
    rect m1 [expr {$x - $edge - 0.7}] [expr {$y - 0.25}] [expr {$x - $edge}] [expr {$y + 0.25}]
    set bar [expr {$y + $h + 1.4}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf / 2.0) * $pitch}]
        via via1 [expr {$sx - 0.13}] [expr {$y - 0.13}] [expr {$sx + 0.13}] [expr {$y + 0.13}] {0 0.03}
        if {$i % 2} {
            dot via2 $sx $y
        } else {
            rect m2 [expr {$sx - 0.13}] [expr {$y - 0.16}] [expr {$sx + 0.13}] [expr {$bar + 0.15}]
        }
    }
    rect m2 [expr {$x - $edge - 0.55}] [expr {$bar - 0.15}] [expr {$x + $edge + 0.13}] [expr {$bar + 0.15}]
    set drain_x [expr {$edge - $pitch}]
    rect m3 [expr {$x - $drain_x - 0.2}] [expr {$y - 0.2}] [expr {$x + $drain_x + 0.2}] [expr {$y + 0.2}]
    foreach sign {-1 1} {
        set mid [expr {$y + $sign * ($h + 0.335)}]
        rect m1 [expr {$x - $span}] [expr {$mid - 0.16}] [expr {$x + ($sign < 0 ? $edge + 0.33 : $span)}] [expr {$mid + 0.16}]
    }
    set gate_x [expr {$x + $edge + 0.14}]
    set gate_y [expr {$y - $h - 0.335}]
    via via1 [expr {$gate_x - 0.13}] [expr {$gate_y - 0.13}] [expr {$gate_x + 0.13}] [expr {$gate_y + 0.13}] {0.06 0.03}
    to_line [expr {$x - $edge - 0.19}] $bar $source
    to_line [expr {$x - $drain_x}] $y $drain
    to_line $gate_x $gate_y $gate
}

# Place the mirrors above the channel
foreach name {xmref xmsrc1 xmsrc3 xmsrc5 xmsrc7 xmsrc9 xmsrc10} {
    set well [expr {$name eq "xmref" ? "pref" : "vwell[string range $name 5 end]"}]
    source_fet $name [dict get $upper_places $name] $upper_y $mirror_w $mirror_l $mirror_fingers VDD $well pref
}

# Place the followers and the junction replica below the channel
foreach k $wells {
    source_fet xrep$k [dict get $lower_places xrep$k] $lower_y $replica_w $replica_l $replica_fingers vwell$k vfoot vdiv$k
}
source_fet xdiode [dict get $lower_places xdiode] $lower_y $junction_w $junction_l $junction_fingers vjunc vfoot vfoot

# Place the isolation resistor on the gate line, VCTRL in from the left edge
set isolation_y [expr {$upper_y + 2.0}]
place [device sky130_fd_pr__res_high_po_0p35 w 0.35 l $isolation_l viagl 100] xriso 0 $isolation_y
set ends [list [expr {$isolation_y + $isolation_l / 2.0 + 1.0}] [expr {$isolation_y - $isolation_l / 2.0 - 1.0}]]
foreach y $ends {
    via via1 -0.13 [expr {$y - 0.13}] 0.13 [expr {$y + 0.13}] {0.06 0.03}
}
dot via2 0 [lindex $ends 0]
route 0 [expr {[lindex $main_rows 0] + 0.585}] [lindex $ends 0]
edge_pin 0 [lindex $ends 1]
via via1 -0.87 [expr {$isolation_y - 0.13}] -0.61 [expr {$isolation_y + 0.13}] {0.03 0.06}
to_line -0.74 $isolation_y VSS

# Place the string switch, EN in from the left edge
set x [dict get $upper_places xdivsw]
set y $upper_y
set half [expr {$enable_switch_w / 2.0}]
place [device sky130_fd_pr__nfet_01v8 w $enable_switch_w l $gate_l nf 1 viagl 100] xdivsw $x $y
rect m1 [expr {$x - 0.79}] [expr {$y - 0.3}] [expr {$x - 0.22}] [expr {$y + 0.3}]
via via1 [expr {$x + 0.09}] [expr {$y - 0.4}] [expr {$x + 0.35}] [expr {$y + 0.4}] {0 0.03}
rect m2 [expr {$x + 0.09}] [expr {$y - 0.2}] [expr {$x + 0.9}] [expr {$y + 0.2}]
to_line [expr {$x + 0.9}] $y vfoot
via via1 [expr {$x - 0.13}] [expr {$y + $half + 0.23}] [expr {$x + 0.13}] [expr {$y + $half + 0.49}] {0.06 0.03}
set enable_y [expr {$y + $half + 0.36}]
edge_pin $x $enable_y
rect m1 [expr {$x - 0.145}] [expr {$y - $half - 0.55}] [expr {$x + 0.145}] [expr {$y - $half - 0.16}]
via via1 [expr {$x - 0.92}] [expr {$y - 1.63}] [expr {$x - 0.66}] [expr {$y - 1.37}] {0.03 0.06}
to_line [expr {$x - 0.79}] [expr {$y - 1.5}] VSS

# Place the tap string below the channel, odd taps on the upper jumpers
set x [dict get $lower_places xrdiv]
set y $string_y
place [device sky130_fd_pr__res_high_po_0p35 w 0.35 l $string_l nx $string_units viagl 100] xrdiv $x $y
set tip [expr {$string_l / 2.0 + 1.9}]
for {set i 0} {$i < $string_units - 1} {incr i} {
    set x1 [expr {$x + ($i - ($string_units - 1) / 2.0) * 0.83}]
    set end [expr {$i % 2 ? -1 : 1}]
    set jumper [expr {$y + $end * $tip}]
    rect m1 [expr {$x1 - 0.125}] [expr {$jumper - 0.16}] [expr {$x1 + 0.955}] [expr {$jumper + 0.16}]
    if {[lsearch $wells [expr {$i + 1}]] >= 0} {
        set tx [expr {$x1 + 0.415}]
        via via1 [expr {$tx - 0.13}] [expr {$jumper - 0.13}] [expr {$tx + 0.13}] [expr {$jumper + 0.13}] {0.06 0.03}
        to_line $tx $jumper vdiv[expr {$i + 1}]
    }
}
set foot [expr {$y - $string_l / 2.0 - 1.0}]
set x0 [expr {$x - ($string_units - 1) / 2.0 * 0.83}]
via via1 [expr {$x0 - 0.13}] [expr {$foot - 0.13}] [expr {$x0 + 0.13}] [expr {$foot + 0.13}] {0.03 0.06}
rect m2 [expr {$x0 - 1.7}] [expr {$foot - 0.2}] $x0 [expr {$foot + 0.2}]
to_line [expr {$x0 - 1.5}] $foot vjunc
set x1 [expr {$x + ($string_units - 1) / 2.0 * 0.83}]
via via1 [expr {$x1 - 0.13}] [expr {$foot - 0.13}] [expr {$x1 + 0.13}] [expr {$foot + 0.13}] {0.03 0.06}
to_line $x1 $foot VDD
set half [expr {($string_units - 1) / 2.0 * 0.83 + 0.825}]
via via1 [expr {$x - $half - 0.04}] [expr {$y - 0.13}] [expr {$x - $half + 0.22}] [expr {$y + 0.13}] {0.03 0.06}
to_line [expr {$x - $half + 0.09}] $y VSS

# Place the reference resistors above the channel, drawn in pieces
# The three reference resistors are 300 um in a row, longer than the cell, so each is split into equal pieces in series.
set pieces [expr {$reference_units * $reference_split}]
set x [dict get $upper_places xrref]
set y $reference_y
place [device sky130_fd_pr__res_high_po_0p35 w 0.35 l $piece_l nx $pieces viagl 100] xrref $x $y
set tip [expr {$piece_l / 2.0 + 1.9}]
for {set i 0} {$i < $pieces - 1} {incr i} {
    set x1 [expr {$x + ($i - ($pieces - 1) / 2.0) * 0.83}]
    set jumper [expr {$y + ($i % 2 ? 1 : -1) * $tip}]
    rect m1 [expr {$x1 - 0.125}] [expr {$jumper - 0.16}] [expr {$x1 + 0.955}] [expr {$jumper + 0.16}]
}
set head [expr {$y + $piece_l / 2.0 + 1.0}]
foreach i [list 0 [expr {$pieces - 1}]] net {pref vfoot} {
    set x1 [expr {$x + ($i - ($pieces - 1) / 2.0) * 0.83}]
    via via1 [expr {$x1 - 0.13}] [expr {$head - 0.13}] [expr {$x1 + 0.13}] [expr {$head + 0.13}] {0.03 0.06}
    to_line $x1 $head $net
}
set half [expr {($pieces - 1) / 2.0 * 0.83 + 0.825}]
via via1 [expr {$x - $half - 0.04}] [expr {$y - 0.13}] [expr {$x - $half + 0.22}] [expr {$y + 0.13}] {0.03 0.06}
to_line [expr {$x - $half + 0.09}] $y VSS

# Label the ports
pin TP m5 [expr {-$fixed_x - 2.0}] 9.5 [expr {-$fixed_x + 2.0}] 10.5
pin TN m5 [expr {$fixed_x - 2.0}] 9.5 [expr {$fixed_x + 2.0}] 10.5
pin VTRK m4 -$cell_half [expr {$feed_y - 0.3}] [expr {0.5 - $cell_half}] [expr {$feed_y + 0.3}]
pin VCTRL m4 -$cell_half [expr {[lindex $ends 1] - 0.3}] [expr {0.5 - $cell_half}] [expr {[lindex $ends 1] + 0.3}]
pin EN m4 -$cell_half [expr {$enable_y - 0.3}] [expr {0.5 - $cell_half}] [expr {$enable_y + 0.3}]
for {set bit 0} {$bit < $bank_bits} {incr bit} {
    set y [dict get $tracks B$bit]
    pin B$bit m2 -$cell_half [expr {$y - 0.2}] -43.6 [expr {$y + 0.2}]
}
pin VDD m3 [expr {$landing - 0.2}] $cell_bottom [expr {$landing + 0.2}] [expr {$cell_bottom + 0.5}]
pin VSS m2 -$cell_half $cell_bottom [expr {0.5 - $cell_half}] [expr {$cell_bottom + 0.5}]

# Write the layout
puts "vco_core: writing"
select top cell
writeall force
gds write vco_core.gds
quit -noprompt
