# vco_core layout

units internal
box values 0 0 0 0
drc off

# Fixed capacitor side, um
set fixed_side 9.5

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

# Generate a kit device
proc device {type args} {
    return [magic::gencell_makecell sky130::$type {*}$args]
}

# Paint both sides of the centre line
proc mirror_rect {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Paint one side, mirrored for m = -1
proc side_rect {m layer x1 y1 x2 y2} {
    rect $layer [expr {$m * $x1}] $y1 [expr {$m * $x2}] $y2
}

# Paint a via on both sides
proc mirror_via {type x1 y1 x2 y2 {grow ""}} {
    via $type $x1 $y1 $x2 $y2 $grow
    via $type [expr {-$x2}] $y1 [expr {-$x1}] $y2 $grow
}

# Place a MIM cap by its plate centre, contact facing out
proc cap {cell name x y} {
    if {$x < 0} {
        place $cell $name [expr {$x - 0.73}] $y h
    } else {
        place $cell $name [expr {$x + 0.73}] $y
    }
}

# Paint a port
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# Generate the devices
puts "vco_core: generating devices"
# The pair's metal1 covers only the half of each stripe under its own bar, because full stripes under the other bar couple every drain to VSS.
set pair_cell [device sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 40 viagb 100 viadrn +45 viasrc -45]
set fixed_cap [device sky130_fd_pr__cap_mim_m3_1 w $fixed_side l $fixed_side]
set ground_cap [device sky130_fd_pr__cap_mim_m3_1 w 3.31 l 3.31]
set float_cap [device sky130_fd_pr__cap_mim_m3_1 w 2.57 l 2.57]
set bank_resistor(1) [device sky130_fd_pr__res_high_po_0p35 w 0.35 l 20 viagl 100]
set bank_resistor(-1) [device sky130_fd_pr__res_high_po_0p35 w 0.35 l 20 viagr 100]
foreach nf {8 4 2 1} {
    set ground_switch($nf) [device sky130_fd_pr__nfet_01v8 w 10.2 l 0.15 nf $nf viagb 100]
    set series_switch($nf) [device sky130_fd_pr__nfet_01v8 w 3.8 l 0.15 nf $nf viagb 100]
}
foreach {section w l} {1 11.1 11.1 2 10.68 10.68 3 13.36 13.36 bias 10 10} {
    set cap_cell($section) [device sky130_fd_pr__cap_mim_m3_1 w $w l $l]
}
foreach m {1 -1} {
    set tie [expr {$m > 0 ? "viagl" : "viagr"}]
    set varactor(1,$m) [device sky130_fd_pr__pfet_01v8_lvt w 4.15 l 0.5 nf 4 $tie 100]
    set varactor(2,$m) [device sky130_fd_pr__pfet_01v8_lvt w 3.725 l 0.5 nf 4 $tie 100]
    set varactor(3,$m) [device sky130_fd_pr__pfet_01v8_lvt w 3.8667 l 0.5 nf 6 $tie 100]
    set well_resistor($m) [device sky130_fd_pr__res_high_po_0p35 w 0.35 l 33 nx 3 $tie 100]
}
foreach {name l} {top 6 mid 9 bot 45 iso 5.5} {
    set bias_resistor($name) [device sky130_fd_pr__res_high_po_0p35 w 0.35 l $l viagl 100]
}
set enable_switch [device sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 1 botc 0 viagb 100]
set inverter_pfet [device sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 topc 0 viagt 100]
set inverter_nfet [device sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 nf 1 botc 0 viagb 100]

load vco_core -silent
box values 0 0 0 0

# Place the pair as a cross quad
puts "vco_core: pair"
set pair_x 10.17
set row_y 3.285
place $pair_cell pairal -$pair_x $row_y
place $pair_cell pairbr $pair_x $row_y
place $pair_cell pairbl -$pair_x -$row_y
place $pair_cell pairar $pair_x -$row_y

# Strap one pair half
# The gate bars stay on metal1 and take metal2 only under a strap, because a metal2 gate bar beside the drain bar couples TP to TN.
proc strap_pair_half {cx cy} {
    for {set i 0} {$i <= 40} {incr i} {
        set sx [expr {$cx + ($i - 20) * 0.48}]
        if {$i % 2} {
            via via1 [expr {$sx - 0.13}] [expr {$cy + 0.45}] [expr {$sx + 0.13}] [expr {$cy + 1.8}]
        } else {
            via via1 [expr {$sx - 0.13}] [expr {$cy - 2.2}] [expr {$sx + 0.13}] [expr {$cy - 0.45}]
        }
    }
    rect m2 [expr {$cx - 9.8}] [expr {$cy + 0.35}] [expr {$cx + 9.8}] [expr {$cy + 1.9}]
    foreach side {1 -1} {
        set y1 [expr {$cy + $side * 2.66}]
        set y2 [expr {$cy + $side * 2.98}]
        if {$side < 0} {lassign [list $y2 $y1] y1 y2}
        rect m1 [expr {$cx - 9.5}] $y1 [expr {$cx + 9.5}] $y2
    }
}
foreach cx [list -$pair_x $pair_x] {
    foreach cy [list $row_y -$row_y] {
        strap_pair_half $cx $cy
    }
}

# Tie sources and rings to the rails
foreach cy [list $row_y -$row_y] {
    rect m2 -22.0 [expr {$cy - 2.3}] 22.0 [expr {$cy - 0.35}]
}
foreach gy [list 0 [expr {-2 * $row_y}]] {
    rect m1 -21.6 [expr {$gy - 0.115}] 21.6 [expr {$gy + 0.115}]
    foreach x {-21.3 21.3} {
        via via1 [expr {$x - 0.2}] [expr {$gy - 0.13}] [expr {$x + 0.2}] [expr {$gy + 0.13}]
    }
}
foreach x {-21.3 21.3} {
    rect m2 [expr {$x - 0.7}] -9.0 [expr {$x + 0.7}] 5.0
}

# Run the tank straps
# TP straps rise to a metal4 bar above the pair and TN straps fall to one below it. Each net has two straps in each column, which keeps the strap coupling low.
set tp_bar [expr {$row_y + 5.9}]
set tn_bar [expr {-$row_y - 5.9}]
foreach offset {-7.2 -2.4 2.4 7.2} index {0 1 0 1} {
    foreach side {-1 1} {
        set x [expr {$side * ($pair_x - $offset)}]
        set net [expr {($index + ($side > 0)) % 2 ? "TN" : "TP"}]
        if {$net eq "TP"} {
            rect m3 [expr {$x - 0.6}] [expr {-$row_y - 3.01}] [expr {$x + 0.6}] $tp_bar
            via via3 [expr {$x - 0.45}] [expr {$tp_bar - 1.8}] [expr {$x + 0.45}] [expr {$tp_bar - 0.2}]
        } else {
            rect m3 [expr {$x - 0.6}] $tn_bar [expr {$x + 0.6}] [expr {$row_y + 3.01}]
            via via3 [expr {$x - 0.45}] [expr {$tn_bar + 0.2}] [expr {$x + 0.45}] [expr {$tn_bar + 1.8}]
        }
        # Land on the drain bar or both gate bars
        foreach cy [list $row_y -$row_y] {
            set drainnet [expr {($cy > 0) == ($side < 0) ? "TP" : "TN"}]
            if {$net eq $drainnet} {
                via via2 [expr {$x - 0.45}] [expr {$cy + 0.5}] [expr {$x + 0.45}] [expr {$cy + 1.75}]
            } else {
                foreach sign {1 -1} {
                    set y [expr {$cy + $sign * 2.82}]
                    via via1 [expr {$x - 0.45}] [expr {$y - 0.13}] [expr {$x + 0.45}] [expr {$y + 0.13}] 0.03
                    via via2 [expr {$x - 0.45}] [expr {$y - 0.14}] [expr {$x + 0.45}] [expr {$y + 0.14}]
                }
            }
        }
    }
}
rect m4 -21.0 [expr {$tp_bar - 2.0}] 21.0 $tp_bar
rect m4 -21.0 $tn_bar 21.0 [expr {$tn_bar + 2.0}]

# Place the fixed capacitors
puts "vco_core: fixed capacitors"
# The inner plate edge stays at 23.685 um from the centre line, where the bottom plate meets its ground rail.
set fixed_x [expr {23.685 + $fixed_side / 2.0}]
set fixed_outer [expr {$fixed_x + $fixed_side / 2.0}]
cap $fixed_cap cfixgp -$fixed_x 0
cap $fixed_cap cfixgn $fixed_x 0

# Ground the fixed bottom plates
mirror_rect m3 -23.6 -2.0 -21.3 2.0
mirror_via via2 -21.9 -1.5 -21.3 1.5

# Lift the tank bars to metal5
# Via4 cannot stack on the MIM cap contact, so every top plate reaches metal5 beside its plate.
set bar_outer [expr {$fixed_outer - 0.3}]
set plate_edge [expr {$fixed_side / 2.0 - 0.2}]
rect m4 -$bar_outer 7.0 -21.0 $tp_bar
rect m4 21.0 $tn_bar $bar_outer -7.0
rect m4 -$bar_outer $plate_edge -23.985 7.0
rect m4 23.985 -7.0 $bar_outer -$plate_edge
via via4 [expr {-$bar_outer + 1.0}] 7.6 -19.8 8.78
via via4 19.8 -8.78 [expr {$bar_outer - 1.0}] -7.6
rect m5 [expr {-$bar_outer + 0.85}] 7.0 -19.5 10.5
rect m5 19.5 -9.4 [expr {$bar_outer - 0.85}] -7.0

# Drop a metal5 strap over each fixed top plate to the bank bus
set tank_bus_y1 -11.45
set tank_bus_y2 -9.4
mirror_rect m5 [expr {-$fixed_x - 2.0}] $tank_bus_y1 [expr {-$fixed_x + 2.0}] 10.5

# Place the bank columns
# The units of a bit share one bottom plate sheet, so they can sit 0.84 um apart, and bits keep 1.34 um from foreign metal3.
puts "vco_core: bank capacitors"
set banktop -11.5
set columns {
    -2.06 float {3 3 3 3}
    -6.38 float {3 3 3 3}
    -11.95 float {2 2 2 2}
    -17.52 float {1 1 0}
    -23.46 ground {3 3 3 3}
    -28.52 ground {3 3 3 3}
    -34.83 ground {2 2 2 2}
    -41.14 ground {1 1 0}
}
set unit_count 0
foreach {x kind bits} $columns {
    set w [expr {$kind eq "float" ? 2.57 : 3.31}]
    set cell [expr {$kind eq "float" ? $float_cap : $ground_cap}]
    set top $banktop
    set last [lindex $bits 0]
    foreach bit $bits {
        if {$bit ne $last} {
            set top [expr {$top - 0.7}]
            set last $bit
        }
        set y [expr {$top - $w / 2.0}]
        foreach side {-1 1} {
            cap $cell bankcap$unit_count [expr {$side * $x}] $y
            incr unit_count
        }
        set top [expr {$top - $w - 0.84}]
        dict lappend sheets $kind$bit $x [expr {$y - $w / 2.0 - 0.2}] [expr {$y + $w / 2.0 + 0.2}]
    }
    # Lift the column's top plates
    set bottom [expr {$top + 0.84 + 0.5}]
    mirror_rect m4 [expr {$x - 0.8}] $bottom [expr {$x + 0.8}] [expr {$banktop + 1.5}]
    mirror_via via4 [expr {$x - 0.59}] [expr {$banktop + 0.2}] [expr {$x + 0.59}] [expr {$banktop + 1.38}]
}

# Merge each bit's bottom plates
dict for {name spans} $sheets {
    set w [expr {[string match float* $name] ? 2.57 : 3.31}]
    set x1 1e9; set x2 -1e9; set y1 1e9; set y2 -1e9
    foreach {x low high} $spans {
        set x1 [expr {min($x1, $x - $w / 2.0 - 0.2)}]
        set x2 [expr {max($x2, $x + $w / 2.0 + 0.2)}]
        set y1 [expr {min($y1, $low)}]
        set y2 [expr {max($y2, $high)}]
    }
    mirror_rect m3 $x1 $y1 $x2 $y2
    dict set sheet_box $name [list $x1 $y1 $x2 $y2]
}

# Join the column tops on a metal5 bus
# A metal5 plane over the bank would couple into every bottom plate contact, so metal5 stays above the columns.
mirror_rect m5 -42.0 $tank_bus_y1 -1.2 $tank_bus_y2

# Lay the bit and supply tracks
puts "vco_core: bank devices"
set tracks {VSS -60.0 B3 -61.2 B2 -62.0 B1 -62.8 B0 -63.6 bb3 -64.4 bb2 -65.2 bb1 -66.0 bb0 -66.8 VDD -67.8}
foreach {net y} $tracks {
    set half [expr {$net eq "VSS" ? 0.6 : ($net eq "VDD" ? 0.4 : 0.2)}]
    rect m2 -44.45 [expr {$y - $half}] 44.45 [expr {$y + $half}]
}

# Drop on metal3 to a track
proc drop {x y net} {
    set track_y [dict get $::tracks $net]
    rect m3 [expr {$x - 0.3}] [expr {$y + 0.2}] [expr {$x + 0.3}] [expr {$track_y - 0.2}]
    via via2 [expr {$x - 0.14}] [expr {$track_y - 0.14}] [expr {$x + 0.14}] [expr {$track_y + 0.14}]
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
    set edge [expr {$nf * $pitch / 2.0 + 0.2}]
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

# Join both gate bars on metal3
proc gate_via {x cy w} {
    foreach sign {1 -1} {
        set y [expr {$cy + $sign * ($w / 2.0 + 0.32)}]
        via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
    rect m3 [expr {$x - 0.3}] [expr {$cy - $w / 2.0 - 0.52}] [expr {$x + 0.3}] [expr {$cy + $w / 2.0 + 0.52}]
}

# Land metal3 on a resistor head
proc head_via {x y} {
    via via1 [expr {$x - 0.13}] [expr {$y - 0.45}] [expr {$x + 0.13}] [expr {$y - 0.19}] {0.03 0.06}
    via via2 [expr {$x - 0.14}] [expr {$y + 0.1}] [expr {$x + 0.14}] [expr {$y + 0.38}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.51}] [expr {$x + 0.2}] [expr {$y + 0.44}]
}

# Set the bank device rows
set resistor_y -41.41
set head_top [expr {$resistor_y + 11.0}]
set head_bottom [expr {$resistor_y - 11.0}]
set switch_y -34.47
set series_y {3 -31.27 2 -37.21 1 -43.15 0 -49.09}
set inverter_x {3 -3.6 2 -1.2 1 1.2 0 3.6}
# Offset the inverter cells, because the generator moves a device with one gate contact inside its cell.
set pfet_y -54.48
set nfet_y -57.745

foreach m {1 -1} {
    set side [expr {$m > 0 ? "p" : "n"}]

    # Place the plate bias resistors
    foreach {name x bit} {rg3 -22.5 3 rg2 -33.0 2 rg1 -40.4 1 rg0 -38.92 0 rf3 -6.4 3 rf2 -12.0 2 rf1 -18.26 1 rf0 -16.78 0} {
        set x [expr {$m * $x}]
        place $bank_resistor($m) x$name$side$bit $x $resistor_y
        rect m1 [expr {$x - 0.15}] [expr {$head_bottom - 0.5}] [expr {$x + 0.15}] [dict get $tracks B$bit]
        via via1 [expr {$x - 0.13}] [expr {[dict get $tracks B$bit] - 0.13}] [expr {$x + 0.13}] [expr {[dict get $tracks B$bit] + 0.13}] {0.03 0.06}
        set ring [expr {$x - $m * 0.74}]
        via via1 [expr {$ring - 0.13}] [expr {$resistor_y - 12.3}] [expr {$ring + 0.13}] [expr {$resistor_y - 12.04}] {0.03 0.06}
        rect m2 [expr {$ring - 0.2}] [expr {$resistor_y - 12.2}] [expr {$ring + 0.2}] -59.5
    }

    # Place the grounding switches
    place $ground_switch(8) xswg${side}3 [expr {$m * -27.2}] $switch_y
    place $ground_switch(4) xswg${side}2 [expr {$m * -35.8}] $switch_y
    place $ground_switch(2) xswg${side}1 [expr {$m * -42.8}] $switch_y
    place $ground_switch(1) xswg${side}0 [expr {$m * -42.8}] [expr {$switch_y - 12.34}]
    strap [expr {$m * -27.2}] $switch_y 8 10.2 [expr {$m * -29.0}] [expr {$m * -25.4}]
    strap [expr {$m * -35.8}] $switch_y 4 10.2 [expr {$m * -36.8}] [expr {$m * -34.8}]
    strap [expr {$m * -42.8}] $switch_y 2 10.2 [expr {$m * -43.3}] [expr {$m * -42.3}]
    strap [expr {$m * -42.8}] [expr {$switch_y - 12.34}] 1 10.2 [expr {$m * -43.1}] [expr {$m * -41.45}]
    foreach {x y bit} {-28.4 -34.47 3 -36.4 -34.47 2 -42.8 -34.47 1 -41.75 -46.81 0} {
        gate_via [expr {$m * $x}] $y 10.2
        drop [expr {$m * $x}] [expr {$y - 5.6}] bb$bit
    }

    # Ground switch sources and rings
    foreach {x y edge rail} {-27.2 -34.47 -30.6 -30.3 -35.8 -34.47 -33.45 -33.7 -42.8 -34.47 -44.45 -44.2 -42.8 -46.81 -44.45 -44.2} {
        side_rect $m m2 $x [expr {$y - 4.9}] $edge [expr {$y - 0.35}]
        side_rect $m m1 $x [expr {$y - 6.0}] $edge [expr {$y - 5.77}]
        set rail_x [expr {$m * $rail}]
        via via1 [expr {$rail_x - 0.13}] [expr {$y - 6.015}] [expr {$rail_x + 0.13}] [expr {$y - 5.755}] {0.06 0.03}
        rect m2 [expr {$rail_x - 0.25}] [expr {$y - 4.9}] [expr {$rail_x + 0.25}] -59.5
    }
    via via1 [expr {$m * -33.74 - 0.13}] -33.0 [expr {$m * -33.74 + 0.13}] -32.0 {0.03 0.06}

    # Bring the grounded plates down
    set ground3_bottom [lindex [dict get $sheet_box ground3] 1]
    foreach {x y} {-26.0 -30.05 -35.2 -30.05} {
        set x [expr {$m * $x}]
        rect m3 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $ground3_bottom
        via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
    foreach {x sheet} {-22.5 ground3 -33.0 ground2 -6.4 float3 -12.0 float2 -16.78 float0} {
        set x [expr {$m * $x}]
        rect m3 [expr {$x - 0.3}] $head_top [expr {$x + 0.3}] [lindex [dict get $sheet_box $sheet] 1]
        head_via $x $head_top
    }
    set gp0_x [expr {$m * -38.92}]
    head_via $gp0_x $head_top
    set gp0_bottom [lindex [dict get $sheet_box ground0] 1]
    rect m3 [expr {$m * -39.6}] [expr {$gp0_bottom - 0.6}] [expr {$gp0_x + $m * 0.3}] $gp0_bottom
    rect m3 [expr {$gp0_x - 0.3}] -42.6 [expr {$gp0_x + 0.3}] $gp0_bottom
    via via2 [expr {$gp0_x - 0.14}] -42.74 [expr {$gp0_x + 0.14}] -42.46
    side_rect $m m2 -38.62 -42.9 -42.6 -42.3

    # Bring the bit 1 plates down
    # They run under their own column on metal2, because metal3 there would pass too close to the bit 0 plate.
    foreach {x sheet} {-40.4 ground1 -18.26 float1} {
        set x [expr {$m * $x}]
        set top [lindex [dict get $sheet_box $sheet] 3]
        rect m3 [expr {$x - 0.3}] [expr {$top - 0.4}] [expr {$x + 0.3}] [expr {$top + 0.55}]
        via via2 [expr {$x - 0.14}] [expr {$top + 0.1}] [expr {$x + 0.14}] [expr {$top + 0.38}]
        rect m2 [expr {$x - 0.3}] [expr {$top + 0.44}] [expr {$x + 0.3}] [expr {$head_top - 0.3}]
        via via1 [expr {$x - 0.13}] [expr {$head_top - 0.13}] [expr {$x + 0.13}] [expr {$head_top + 0.13}] {0.03 0.06}
    }
    side_rect $m m2 -42.5 -31.0 -40.0 -30.4
}

# Stack the series switches
puts "vco_core: series switches and inverters"
set gate_bars {3 {-3.5 2.2} 2 {-1.16 1.16} 1 {-0.68 2.0} 0 {-0.42 4.4}}
set bb_line_x {3 -3.1 2 -0.7 1 1.7 0 4.1}
foreach {bit y} $series_y {
    set nf [expr {1 << $bit}]
    place $series_switch($nf) xswf$bit 0 $y
    strap 0 $y $nf 3.8 {*}[dict get $gate_bars $bit]
    gate_via [dict get $bb_line_x $bit] $y 3.8
    drop [dict get $bb_line_x $bit] [expr {$y - 2.22}] bb$bit
    rect m1 -5.45 [expr {$y - 2.8}] 0 [expr {$y - 2.57}]
}
rect m1 -5.45 -60.0 -5.15 -33.84
via via1 -5.43 -60.13 -5.17 -59.87 {0.03 0.06}

# Drop the bit 3 floating plates
rect m3 -1.8 [lindex [dict get $sheet_box float3] 1] -1.2 -30.5
via via2 -1.64 -30.44 -1.36 -30.16
rect m3 1.2 [lindex [dict get $sheet_box float3] 1] 1.8 -32.4
via via2 1.36 -32.34 1.64 -32.06

# Route bits 2 to 0 to their switches
foreach m {1 -1} {
    rect m3 [expr {$m * -12.0 - 0.3}] $head_top [expr {$m * -12.0 + 0.3}] [expr {$m > 0 ? -36.4 : -38.4}]
    rect m3 [expr {$m * -16.78 - 0.3}] $head_top [expr {$m * -16.78 + 0.3}] [expr {$m > 0 ? -48.2 : -50.3}]
    rect m2 [expr {$m * -18.26 - 0.3}] $head_top [expr {$m * -18.26 + 0.3}] [expr {$m > 0 ? -42.4 : -44.4}]
}
foreach {x y x2} {-12.0 -36.2 -1.16 12.0 -38.2 1.16 -16.78 -48.0 -0.42 16.78 -50.1 0.42} {
    via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 $x [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}
rect m2 -18.56 -42.4 -0.68 -41.8
rect m2 18.56 -44.4 0.68 -43.8

# Place the bit inverters
foreach {bit x} $inverter_x {
    place $inverter_pfet xinvp$bit $x $pfet_y
    place $inverter_nfet xinvn$bit $x $nfet_y
    rect m1 [expr {$x - 0.145}] -57.3 [expr {$x + 0.145}] -55.2
    rect m1 [expr {$x - 0.5}] -56.4 $x -56.08
    via via1 [expr {$x - 0.63}] -56.37 [expr {$x - 0.37}] -56.11
    via via2 [expr {$x - 0.64}] -56.38 [expr {$x - 0.36}] -56.1
    drop [expr {$x - 0.5}] -56.3 B$bit
    via via1 [expr {$x + 0.09}] -54.65 [expr {$x + 0.35}] -53.95 {0 0.03}
    via via1 [expr {$x + 0.09}] -58.03 [expr {$x + 0.35}] -57.77 {0 0.03}
    rect m2 [expr {$x + 0.07}] -58.06 [expr {$x + 0.37}] -53.92
    rect m2 [expr {$x + 0.07}] -56.0 [expr {$x + 0.8}] -55.6
    via via2 [expr {$x + 0.36}] -55.94 [expr {$x + 0.64}] -55.66
    rect m1 [expr {$x - 0.335}] -53.8 [expr {$x - 0.105}] -53.3
    rect m1 [expr {$x - 0.335}] -58.6 [expr {$x - 0.105}] -58.15
}
rect nwell -4.7 -55.9 4.7 -53.06
rect m1 -4.4 -53.44 5.4 -53.21
rect m1 4.8 -53.55 5.4 -53.09
via via1 4.97 -53.45 5.23 -53.19
via via2 4.96 -53.46 5.24 -53.18
drop 5.1 -53.35 VDD
rect m1 -5.45 -58.74 4.4 -58.51

# Run the pair ground rails down
mirror_rect m2 -21.0 -59.5 -20.0 -8.0

# Place the coupling capacitors
puts "vco_core: varactor sections"
set coupling_top -70.0
set sections {1 {11.1 -6.4 4 4.15} 2 {10.68 -20.35 4 3.725} 3 {13.36 -35.41 6 3.8667}}
foreach m {1 -1} {
    set side [expr {$m > 0 ? "p" : "n"}]
    foreach {j spec} $sections {
        lassign $spec w x nf finger_w
        set x [expr {$m * $x}]
        set y [expr {$coupling_top - $w / 2.0}]
        cap $cap_cell($j) xcc$side$j $x $y
        rect m4 [expr {$x - 0.8}] [expr {$y + $w / 2.0 - 0.5}] [expr {$x + 0.8}] [expr {$coupling_top + 1.5}]
        via via4 [expr {$x - 0.59}] [expr {$coupling_top + 0.2}] [expr {$x + 0.59}] [expr {$coupling_top + 1.38}]
    }
}

# Join the section plates to the tank planes
mirror_rect m5 -42.0 [expr {$coupling_top + 0.05}] -5.6 [expr {$coupling_top + 1.65}]
mirror_rect m5 -42.0 [expr {$coupling_top + 0.05}] -40.3 $tank_bus_y2

# Strap a varactor
proc varactor_strap {x y nf w m} {
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf / 2.0) * 0.79}]
        via via1 [expr {$sx - 0.13}] [expr {$y - 1.2}] [expr {$sx + 0.13}] [expr {$y + 1.2}] {0 0.03}
    }
    set edge [expr {$nf / 2.0 * 0.79 + 0.2}]
    rect m2 [expr {$x - $edge}] [expr {$y - 1.3}] [expr {$x + $edge}] [expr {$y + 1.3}]
    set ring [expr {$x - $m * ($nf / 2.0 * 0.79 + 0.57)}]
    rect m2 [expr {$ring - $m * 0.2}] [expr {$y - 0.25}] $x [expr {$y + 0.25}]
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

# Land metal3 on a turned resistor head
proc turned_head {x y} {
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] {0.06 0.03}
    via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Run a metal3 wire through a list of corner points
proc wire {points} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect m3 [expr {min($x1, $x2) - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {max($y1, $y2) + 0.2}]
    }
}

# Place the varactors, well resistors and string filter capacitors
set varactor_y -88.6
set well_y -97.4
set gate_line -84.1
set rows [list [expr {$well_y + 0.83}] $well_y [expr {$well_y - 0.83}]]
set bias_lines {vbias1 -100.0 vbias2 -100.8 VDD -101.6}
set varactor_x {1 -6.4 2 -13.2 3 -21.3}
rect m2 -42.8 [expr {$gate_line - 0.2}] 42.8 [expr {$gate_line + 0.2}]
foreach m {1 -1} {
    set side [expr {$m > 0 ? "p" : "n"}]
    place $well_resistor($m) xrw$side [expr {$m * -24.1}] $well_y [expr {$m > 0 ? 90 : 270}]
    foreach {j spec} $sections {
        lassign $spec w capx nf finger_w
        set x [expr {$m * [dict get $varactor_x $j]}]
        place $varactor($j,$m) xvar$side$j $x $varactor_y
        varactor_strap $x $varactor_y $nf $finger_w $m
        set gate_x [expr {$x - $m * 0.45}]
        set gy [expr {$finger_w / 2.0 + 0.365}]
        via via2 [expr {$gate_x - 0.14}] [expr {$varactor_y + $gy - 0.14}] [expr {$gate_x + 0.14}] [expr {$varactor_y + $gy + 0.14}]
        via via2 [expr {$gate_x - 0.14}] [expr {$varactor_y - $gy - 0.14}] [expr {$gate_x + 0.14}] [expr {$varactor_y - $gy + 0.14}]
        rect m3 [expr {$gate_x - 0.2}] [expr {$varactor_y - $gy - 0.2}] [expr {$gate_x + 0.2}] [expr {$varactor_y + $gy + 0.2}]
        rect m2 [expr {$gate_x - 0.2}] [expr {$varactor_y + $gy}] [expr {$gate_x + 0.2}] $gate_line
        set well_x [expr {$x + $m * 0.45}]
        via via2 [expr {$well_x - 0.14}] [expr {$varactor_y - 0.14}] [expr {$well_x + 0.14}] [expr {$varactor_y + 0.14}]
    }

    # Feed each well from its capacitor above and its resistor row below
    foreach {j tab jog landing row} {1 -5.95 -92.6 -5.95 0 2 -15.3 -92.6 -6.65 1 3 -29.0 -93.3 -7.35 2} {
        lassign [dict get $sections $j] w
        set well_x [expr {$m * ([dict get $varactor_x $j] + 0.45)}]
        set tab [expr {$m * $tab}]
        set landing [expr {$m * $landing}]
        set bottom [expr {$coupling_top - $w - 0.1}]
        wire [list $tab $bottom $tab -85.3 $well_x -85.3 $well_x $jog $landing $jog $landing [lindex $rows $row]]
        turned_head $landing [lindex $rows $row]
    }
    foreach {x row net} {-40.9 0 vbias1 -41.6 1 vbias2 -42.3 2 VDD} {
        set x [expr {$m * $x}]
        set line_y [dict get $bias_lines $net]
        turned_head $x [lindex $rows $row]
        rect m3 [expr {$x - 0.2}] [expr {$line_y - 0.2}] [expr {$x + 0.2}] [lindex $rows $row]
        via via2 [expr {$x - 0.14}] [expr {$line_y - 0.14}] [expr {$x + 0.14}] [expr {$line_y + 0.14}]
    }

    # Ground the well resistor ring
    side_rect $m m1 -44.33 [expr {$well_y + 1.455}] -43.0 [expr {$well_y + 1.685}]
    set rail_x [expr {$m * -44.2}]
    via via1 [expr {$rail_x - 0.13}] [expr {$well_y + 1.44}] [expr {$rail_x + 0.13}] [expr {$well_y + 1.7}] {0.03 0.03}

    # Filter capacitor beside the varactors, top plate down to its bias line
    set net [expr {$m > 0 ? "vbias1" : "vbias2"}]
    cap $cap_cell(bias) xc$net [expr {$m * -36.6}] -90.0
    set riser [expr {$m * -36.0}]
    set line_y [dict get $bias_lines $net]
    rect m4 [expr {$riser - 0.8}] -97.0 [expr {$riser + 0.8}] -94.6
    via via3 [expr {$riser - 0.16}] -96.8 [expr {$riser + 0.16}] -96.48
    rect m3 [expr {$riser - 0.23}] [expr {$line_y - 0.2}] [expr {$riser + 0.23}] -96.41
    via via2 [expr {$riser - 0.14}] [expr {$line_y - 0.14}] [expr {$riser + 0.14}] [expr {$line_y + 0.14}]
}
mirror_rect m3 -44.45 -90.5 -43.1 -89.5
mirror_via via2 -44.38 -90.4 -44.02 -89.6

# Place the isolation resistor
place $bias_resistor(iso) xriso 0 -90.6
via via1 -0.13 -86.1 0.13 -85.84 {0.03 0.06}
rect m2 -0.2 -86.1 0.2 $gate_line
via via1 -0.13 -95.0 0.13 -94.74 {0.03 0.06}
via via2 -0.14 -95.01 0.14 -94.73
rect m1 -5.1 [expr {$well_y + 1.455}] -0.625 [expr {$well_y + 1.685}]

# Lay the bias lines and edge rails
puts "vco_core: bias string"
set cell_bottom -104.6
foreach {net y} $bias_lines {
    rect m2 [expr {$net eq "VDD" ? -42.5 : -42.8}] [expr {$y - 0.2}] [expr {$net eq "VDD" ? 43.7 : 42.8}] [expr {$y + 0.2}]
}
mirror_rect m2 -44.45 $cell_bottom -43.95 -68.4
mirror_rect m3 -44.45 -68.96 -43.95 -59.8
mirror_via via2 -44.38 -60.14 -44.02 -59.86
mirror_via via2 -44.38 -68.9 -44.02 -68.62
rect m2 43.2 $cell_bottom 43.7 [dict get $tracks VDD]

# Place the bias string
set string_y -103.2
place $bias_resistor(top) xrdivtop -37.45 $string_y 90
place $bias_resistor(mid) xrdivmid -24.07 $string_y 90
place $bias_resistor(bot) xrdivbot 8.79 $string_y 90
rect m1 -44.33 [expr {$string_y + 0.625}] 44.33 [expr {$string_y + 0.855}]
mirror_via via1 -44.33 [expr {$string_y + 0.61}] -44.07 [expr {$string_y + 0.87}] {0.03 0.03}
foreach {x net} {-41.45 VDD -33.45 vbias2 -29.57 vbias2 -18.57 vbias1 -14.7 vbias1} {
    set line_y [dict get $bias_lines $net]
    turned_head $x $string_y
    rect m3 [expr {$x - 0.2}] $string_y [expr {$x + 0.2}] [expr {$line_y - 0.2}]
    via via2 [expr {$x - 0.14}] [expr {$line_y - 0.14}] [expr {$x + 0.14}] [expr {$line_y + 0.14}]
}

# Place the string switch turned at the end of the string
place $enable_switch xdivsw 37.4 $string_y 90
rect m1 34.655 [expr {$string_y + 0.105}] 35.3 [expr {$string_y + 0.335}]
via via1 36.5 [expr {$string_y - 0.35}] 36.76 [expr {$string_y - 0.09}] {0.06 0}
via via1 32.17 [expr {$string_y - 0.13}] 32.43 [expr {$string_y + 0.13}] {0.06 0.03}
rect m2 32.1 [expr {$string_y - 0.38}] 36.82 [expr {$string_y + 0.16}]
rect m1 39.4 [expr {$string_y - 0.145}] 40.9 [expr {$string_y + 0.145}]
via via1 40.5 [expr {$string_y - 0.13}] 40.76 [expr {$string_y + 0.13}] {0.06 0.03}
rect m2 40.43 $cell_bottom 40.83 [expr {$string_y + 0.19}]

# Bring VCTRL down
rect m3 -0.2 $cell_bottom 0.2 -94.73

# Label the ports
pin TP m5 [expr {-$fixed_x - 2.0}] 9.5 [expr {-$fixed_x + 2.0}] 10.5
pin TN m5 [expr {$fixed_x - 2.0}] 9.5 [expr {$fixed_x + 2.0}] 10.5
pin VCTRL m3 -0.2 $cell_bottom 0.2 [expr {$cell_bottom + 0.5}]
foreach bit {0 1 2 3} {
    set y [dict get $tracks B$bit]
    pin B$bit m2 -44.45 [expr {$y - 0.2}] -43.6 [expr {$y + 0.2}]
}
pin EN m2 40.43 $cell_bottom 40.83 [expr {$cell_bottom + 0.5}]
pin VDD m2 43.2 $cell_bottom 43.7 [expr {$cell_bottom + 0.5}]
pin VSS m2 -44.45 $cell_bottom -43.95 [expr {$cell_bottom + 0.5}]

# Write the layout
puts "vco_core: writing"
select top cell
writeall force
gds write vco_core.gds
quit -noprompt
