# vco_core layout
# Every position is fixed here, in um. An x given as a distance from the centre line is drawn on both
# sides, the TN half a mirror image of the TP half.
units internal
box values 0 0 0 0
drc off

# Set global variables from pairs of names and values
proc vars {pairs} {foreach {name value} $pairs {uplevel #0 [list set $name $value]}}

# Device sizes; the bias pfets as width, length and fingers
# The three 100 um reference resistors are longer than the cell, so each is drawn as four 25 um pieces in series.
vars {
    gate_l 0.15 pair_finger_w 4 pair_fingers 40 fixed_side 2 bank_bits 4 unit_side {float 2.3 ground 2.96}
    ground_switch_w 10.2 series_switch_w 3.8 plate_resistor_l 20 inverter_pfet_w 1 inverter_nfet_w 0.5
    varactor_finger_w 0.5 varactor_l 0.35 well_resistor_l 33 feed_resistor_l 10 hold_side 5 well_cap_side 10
    isolation_l 2 string_units 12 string_l 7.5 reference_pieces 12 piece_l 25.0 enable_switch_w 4
    mirror {8 1 4} replica {4 0.35 8} junction {4 0.35 8} wells {1 3 5 7 9 10}
}

# Pair, fixed capacitors and bank columns
# The units of a bit share one bottom plate sheet, so they can sit 0.84 um apart, and bits keep 1.34 um from foreign metal3.
vars {pair_x 10.17 pair_row 2.785 pair_rail 21.3 tank_bar 9.185 fixed_inner 23.685 cell_half 44.45 bank_top -11.5 tank_bus {-11.45 -9.4}}
# Each column's centre and the bits of its units from the top, and each bit's bottom plate sheet, 0.2 um round its units
set bank_columns {float {2.06 {3 3 3 3} 6.11 {3 3 3 3} 11.41 {2 2 2 2} 16.71 {1 1 0}} ground {23.46 {3 3 3 3} 28.17 {3 3 3 3} 34.13 {2 2 2 2} 40.09 {1 1 0}}}
set sheets {
    float3 {0.71 -23.42 7.46 -11.3} float2 {10.06 -23.42 12.76 -11.3} float1 {15.36 -17.14 18.06 -11.3} float0 {15.36 -20.98 18.06 -18.28}
    ground3 {21.78 -26.06 29.85 -11.3} ground2 {32.45 -26.06 35.81 -11.3} ground1 {38.41 -18.46 41.77 -11.3} ground0 {38.41 -22.96 41.77 -19.6}
}

# Bank devices for each bit; bit 1 sits above bit 0 in its columns
set bank_places {
    3 {float 6.4 ground 22.5 switch 27.2 switch_y -34.47 gates {25.4 29.0} gate 28.4 edge 30.6 rail 30.3 riser 26.0 float_riser 1.5}
    2 {float 12.0 ground 33.0 switch 35.8 switch_y -34.47 gates {34.8 36.8} gate 36.4 edge 33.45 rail 33.7 riser 35.2}
    1 {float 18.26 ground 40.4 switch 42.8 switch_y -34.47 gates {42.3 43.3} gate 42.8 edge 44.45 rail 44.2 jog -30.7 stacked 1}
    0 {float 16.78 ground 38.92 switch 42.8 switch_y -46.81 gates {41.45 43.1} gate 41.75 edge 44.45 rail 44.2 jog -42.6}
}
set tracks {VSS -60.0 B3 -61.2 B2 -62.0 B1 -62.8 B0 -63.6 bb3 -64.4 bb2 -65.2 bb1 -66.0 bb0 -66.8 VDD -67.8}
# Plate resistors at resistor_y with their heads, and the series switches stacked down from series_top
vars {resistor_y -41.41 plate_heads {-30.41 -52.41} series_top -31.27 series_pitch 5.94 inverter_pitch 2.4}
vars {series_gates {3 {-3.5 2.2} 2 {-1.16 1.16} 1 {-0.68 2.0} 0 {-0.42 4.4}} series_bb {3 -3.1 2 -0.7 1 1.7 0 4.1}}

# Varactor bands below the bank, tracking then main
# A section: coupling cap side, centre and row top; route x, and the layer on which the route leaves the plate;
# fingers of a part, parts on consecutive rows, the first row, and the body line.
# Above a band's last cap row a route leaves on metal2 down to the band's turn, because metal3 there would meet a lower plate.
# Every route keeps 2.5 um off the centre line, where its varactor's gate bar ends, and 0.75 um from the other routes.
# A section's key names its devices: tf1 gives xctfp1, xvtfp1 and xctfn1, xvtfn1, a part of two or more takes _0, _1.
set tracking_band {turn -112.39 array -147.235}
set tracking_sections {
    tf1 {6.13 3.865 -70.0 2.865 m2 14 1 -113.99 vbody3}
    tg1 {11.11 15.535 -70.0 12.535 m2 46 1 -117.99 vbody3}
    tf2 {6.95 4.275 -83.71 6.275 m2 18 1 -121.99 vbody5}
    tg2 {11.58 16.59 -83.71 13.59 m2 25 2 -125.99 vbody5}
    tf3 {7.68 4.64 -97.89 4.64 m3 22 1 -133.99 vbody9}
    tg3 {12.9 17.98 -97.89 17.98 m3 31 2 -137.99 vbody9}
}
set main_band {turn -189.395 array -215.825}
set main_sections {
    m1 {10.36 5.98 -160.935 2.98 m2 40 1 -190.995 vbody1}
    m2 {8.67 18.545 -160.935 15.545 m2 28 1 -194.995 vbody3}
    m3 {8.67 30.265 -160.935 27.265 m2 28 1 -198.995 vbody5}
    m4 {9.26 5.43 -173.895 5.43 m3 32 1 -202.995 vbody7}
    m5 {13.9 20.06 -173.895 20.06 m3 36 2 -206.995 vbody10}
}
vars {row_pitch 4.0 riser {40.3 42.0} riser_bottom -173.845 array_centre 21.5 array_pitch 0.83}

# Gate lines on the centre line, x by section and each line's top at its first varactor row; the feed, VTRK join and hold cap rows
# The floating tracking gates and VTRK take one metal3 line each, just either side of the centre.
vars {gate_x {tf -0.35 tg 0.35 m 0} gate_tops {vtf -113.405 vtrk -117.405 vctrl -190.41} feed_y -151.735 feed_join -152.735 hold_y -156.235}
# One well cap a side on each row: left and right well and the row top
vars {well_caps {1 7 -220.31 3 9 -232.91 5 10 -245.51} well_cap_x 6.6}

# Body lines run down the edges on metal3 from the top of the tracking array to the well filters, and the supply comes down
# on metal4 at the right edge
# The supply keeps 1.5 um from the TN metal5 riser, because nearer it couples TN to VDD more than TP.
# It lands on the VDD line 1.05 um inside the first spine and carries on down to the pin.
set spine_x {vbody1 39.95 vbody3 40.65 vbody5 41.35 vbody7 42.05 vbody9 42.75 vbody10 43.45}
vars {spine_top -145.16 supply_x {43.5 44.4} supply 43.1 landing 38.9}

# Bias block: the reference, devices above and below a channel of lines, and the tap string
vars {reference_y -272.92 upper_y -285.33 channel_top -289.33 lower_y -303.73 string_y -308.19 cell_bottom -384.4 channel_pitch 0.7}
set upper_places {xrref -33.5 xmref -24.4 xmsrc1 -16.3 xmsrc3 -8.2 xmsrc5 4.9 xmsrc7 13.0 xmsrc9 21.1 xmsrc10 29.2 xdivsw 36.5}
set lower_places {xrdiv -32.0 xrep1 -21.7 xrep3 -13.6 xrep5 -5.5 xrep7 2.6 xrep9 10.7 xrep10 18.8 xdiode 26.9}
set lines {VSS VDD pref vwell1 vwell3 vwell5 vwell7 vwell9 vwell10 vfoot vjunc vdiv1 vdiv3 vdiv5 vdiv7 vdiv9 vdiv10}

# Well filters below the tap string: a channel of body and well lines, a row of pass gates and a row of resistors
# Each 700 um filter resistor is 14 pieces of 50 um in series. The wells come down from the channel above on metal3 at well_drops.
vars {filter_l 50.0 filter_pieces 14 pass_w 1 pass_pfet_l 0.35 filter_top -316.6 filter_row -326.5 filter_y -356.1 bypass_x -41.7 bypass_pin -324.5}
set filter_columns {1 -33.4 3 -20.2 5 -7.0 7 6.2 9 19.4 10 32.6}
set well_drops {1 30.4 3 31.95 5 32.7 7 34.75 9 35.5 10 36.25}
set filter_lines {vbody1 vbody3 vbody5 vbody7 vbody9 vbody10 vwell1 vwell3 vwell5 vwell7 vwell9 vwell10}

# Paint a rectangle given in um, and one given by its centre and half sides
proc grid {v} {return [expr {round($v * 200.0)}]}
proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}
proc crect {layer x y hx hy} {rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]}

# Paint a via and its two metals
proc via {type x1 y1 x2 y2 {grow ""}} {
    set metals {via1 {m1 m2 0.06} via2 {m2 m3 0.06} via3 {m3 m4 0.07} via4 {m4 m5 0.15}}
    lassign [dict get $metals $type] lower upper standard
    if {$grow eq ""} {set grow $standard}
    # Snap outwards, because a via on an odd centre would otherwise round below the cut size.
    lassign [list [expr {floor(min($x1, $x2) * 200 + 1e-6) / 200.0}] [expr {ceil(max($x1, $x2) * 200 - 1e-6) / 200.0}]] x1 x2
    lassign [list [expr {floor(min($y1, $y2) * 200 + 1e-6) / 200.0}] [expr {ceil(max($y1, $y2) * 200 - 1e-6) / 200.0}]] y1 y2
    lassign [concat $grow $grow] growx growy
    foreach layer [list $lower $upper] {rect $layer [expr {$x1 - $growx}] [expr {$y1 - $growy}] [expr {$x2 + $growx}] [expr {$y2 + $growy}]}
    rect $type $x1 $y1 $x2 $y2
}

# Paint a square via centred on a point, and a 0.26 um via1
proc dot {type x y {half 0.14} {grow ""}} {via $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $grow}
proc v1 {x y {grow ""}} {dot via1 $x $y 0.13 $grow}

# Paint on one side, x as distance from the centre line, and a vertical bar of half width half at distance d
proc side_rect {side layer d1 y1 d2 y2} {rect $layer [expr {$side * $d1}] $y1 [expr {$side * $d2}] $y2}
proc side_via {side type d1 y1 d2 y2 {grow ""}} {via $type [expr {$side * $d1}] $y1 [expr {$side * $d2}] $y2 $grow}
proc side_bar {side layer d half y1 y2} {side_rect $side $layer [expr {$d - $half}] $y1 [expr {$d + $half}] $y2}

# Paint shapes listed as layer x1 y1 x2 y2 from an origin, x on one side; a via is {type grow} or takes its standard metals
proc shapes {side x0 y0 list} {
    foreach {layer x1 y1 x2 y2} $list {
        lassign $layer type grow
        set box [list [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]]
        if {[string match via* $type]} {side_via $side $type {*}$box $grow} else {side_rect $side $type {*}$box}
    }
}

# Run a 0.4 um route from one point to another, and one from one via2 to another
proc route {x y1 y2 {layer m3}} {rect $layer [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]}
proc jump {x y1 y2 {layer m3}} {dot via2 $x $y1; route $x $y1 $y2 $layer; dot via2 $x $y2}

# Drop on metal3 to a track, and stack via2 and via3 on a metal3 pad
proc drop {x y net} {set track [dict get $::tracks $net]; rect m3 [expr {$x - 0.3}] [expr {$y + 0.2}] [expr {$x + 0.3}] [expr {$track - 0.2}]; dot via2 $x $track}
proc stack {x y {hx 0.25} {hy 0.25}} {dot via2 $x $y; dot via3 $x $y 0.16; crect m3 $x $y $hx $hy}

# Take a pin in on metal4 from the left edge
proc edge_pin {x y {hx 0.21} {hy 0.3}} {stack $x $y $hx $hy; rect m4 -$::cell_half [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]}

# Place a cell by its origin, and generate a kit device once for each set of parameters
proc place {cell name x y {orient ""}} {box values 0 0 0 0; getcell $cell {*}$orient child 0 0 parent [grid $x] [grid $y]; identify $name}
set devices {}
proc device {type args} {
    set key [list $type {*}$args]
    if {![dict exists $::devices $key]} {dict set ::devices $key [magic::gencell_makecell sky130::$type {*}$args]}
    return [dict get $::devices $key]
}

# Place a MIM cap of side w by its plate centre, contact facing out
proc cap {side name w d y} {place [device sky130_fd_pr__cap_mim_m3_1 w $w l $w] $name [expr {$side * ($d + 0.73)}] $y [expr {$side < 0 ? "h" : ""}]}

# A resistor with its guard ring tapped on the outer side, and the net suffix of a tank half
proc resistor {side l args} {device sky130_fd_pr__res_high_po_0p35 w 0.35 l $l {*}$args [expr {$side < 0 ? "viagl" : "viagr"}] 100}
proc tag {net} {string tolower [string index $net 1]}

# Paint a port
proc pin {name layer x1 y1 x2 y2} {rect $layer $x1 $y1 $x2 $y2; label $name center $layer; port make}

# Strap a transistor: via1 on every stripe, drains up to a metal2 bar above the centre line and sources down to one below it,
# and the gate bars on metal1 and metal2 from one gate x to the other with a via1 between
# A pair quarter (no gates) has no source bar and keeps its gate bars on metal1, because a metal2 gate bar beside the drain bar couples TP to TN.
proc strap {cx cy nf w {gates ""}} {
    set half [expr {$w / 2.0}]
    set edge [strap_edge $nf]
    set pair [expr {$gates eq ""}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$cx + ($i - $nf / 2.0) * ($nf == 1 ? 0.44 : 0.48)}]
        set odd [expr {$i % 2}]
        set y1 [expr {$odd ? $cy + 0.45 : $cy - $half + 0.3}]
        set y2 [expr {$odd ? $cy + $half - ($pair ? 0.7 : 0.3) : $cy - 0.45}]
        via via1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2 [expr {$pair ? "" : "0 0.03"}]
    }
    rect m2 [expr {$cx - $edge}] [expr {$cy + 0.35}] [expr {$cx + $edge}] [expr {$cy + $half - ($pair ? 0.6 : 0.2)}]
    if {$pair} {
        foreach sign {1 -1} {
            rect m1 [expr {$cx - $edge + 0.3}] [expr {$cy + $sign * ($half + 0.16)}] [expr {$cx + $edge - 0.3}] [expr {$cy + $sign * ($half + 0.48)}]
        }
        return
    }
    rect m2 [expr {$cx - $edge}] [expr {$cy - $half + 0.2}] [expr {$cx + $edge}] [expr {$cy - 0.35}]
    lassign $gates gate1 gate2
    foreach sign {1 -1} {
        lassign [list [expr {$cy + $sign * ($half + 0.16)}] [expr {$cy + $sign * ($half + 0.48)}]] y1 y2
        rect m1 $gate1 $y1 $gate2 $y2
        rect m2 $gate1 $y1 $gate2 $y2
        via via1 [expr {min($gate1, $gate2) + 0.05}] [expr {($y1 + $y2) / 2.0 - 0.13}] [expr {max($gate1, $gate2) - 0.05}] [expr {($y1 + $y2) / 2.0 + 0.13}] 0.03
    }
}
proc strap_edge {nf} {expr {$nf * ($nf == 1 ? 0.44 : 0.48) / 2.0 + 0.2}}

# Place a grounding or series switch at distance d, strap it, join both gate bars on metal3 at gate and drop them to the inverted bit's track
proc switch_fet {side name d y nf w gates gate bit} {
    set x [expr {$side * $d}]
    set gx [expr {$side * $gate}]
    place [device sky130_fd_pr__nfet_01v8 w $w l $::gate_l nf $nf viagb 100] $name $x $y
    strap $x $y $nf $w [list [expr {$side * [lindex $gates 0]}] [expr {$side * [lindex $gates 1]}]]
    foreach sign {1 -1} {dot via2 $gx [expr {$y + $sign * ($w / 2.0 + 0.32)}]}
    rect m3 [expr {$gx - 0.3}] [expr {$y - $w / 2.0 - 0.52}] [expr {$gx + 0.3}] [expr {$y + $w / 2.0 + 0.52}]
    drop $gx [expr {$y - $w / 2.0 - 0.5}] bb$bit
}

# Draw one half of the pair, its straps and its part of the tank bars
# Each half holds the upper quarter of its own device and the lower quarter of the other, which makes the four a cross quad.
proc pair_half {side net} {
    global pair_x pair_row pair_rail tank_bar gate_l pair_fingers pair_finger_w
    set other [expr {$net eq "TP" ? "TN" : "TP"}]
    set cx [expr {$side * $pair_x}]
    set half [expr {$pair_finger_w / 2.0}]
    # The pair's metal1 covers only the half of each stripe under its own bar, because full stripes under the other bar couple every drain to VSS.
    set cell [device sky130_fd_pr__nfet_01v8 w $pair_finger_w l $gate_l nf $pair_fingers viagb 100 viadrn +45 viasrc -45]
    place $cell xpair[tag $net]_upper $cx $pair_row
    place $cell xpair[tag $other]_lower $cx -$pair_row
    foreach cy [list $pair_row -$pair_row] {
        strap $cx $cy $pair_fingers $pair_finger_w
        side_rect $side m2 0 [expr {$cy - $half + 0.2}] [expr {$pair_rail + 0.7}] [expr {$cy - 0.35}]
    }
    # Tie sources and rings to the rail
    foreach gy [list 0 [expr {-2 * $pair_row}]] {
        side_rect $side m1 0 [expr {$gy - 0.115}] [expr {$pair_rail + 0.3}] [expr {$gy + 0.115}]
        side_via $side via1 [expr {$pair_rail - 0.2}] [expr {$gy - 0.13}] [expr {$pair_rail + 0.2}] [expr {$gy + 0.13}]
    }
    side_bar $side m2 $pair_rail 0.7 -9.0 5.0

    # Run the tank straps, landing each on the drain bar or both gate bars
    # TP straps rise to a metal4 bar above the pair and TN straps fall to one below it. Each net has two straps in each column, which keeps the strap coupling low.
    foreach offset {7.2 2.4 -2.4 -7.2} strap_net [list $net $other $net $other] {
        set x [expr {$side * ($pair_x + $offset)}]
        set up [expr {$strap_net eq "TP" ? 1 : -1}]
        rect m3 [expr {$x - 0.6}] [expr {-$up * ($pair_row + 3.01)}] [expr {$x + 0.6}] [expr {$up * $tank_bar}]
        via via3 [expr {$x - 0.45}] [expr {$up * ($tank_bar - 1.8)}] [expr {$x + 0.45}] [expr {$up * ($tank_bar - 0.2)}]
        foreach cy [list $pair_row -$pair_row] drain [list $net $other] {
            if {$strap_net eq $drain} {via via2 [expr {$x - 0.45}] [expr {$cy + 0.5}] [expr {$x + 0.45}] [expr {$cy + 1.75}]; continue}
            foreach sign {1 -1} {
                set y [expr {$cy + $sign * ($half + 0.32)}]
                via via1 [expr {$x - 0.45}] [expr {$y - 0.13}] [expr {$x + 0.45}] [expr {$y + 0.13}] 0.03
                via via2 [expr {$x - 0.45}] [expr {$y - 0.14}] [expr {$x + 0.45}] [expr {$y + 0.14}]
            }
        }
    }
    foreach up {1 -1} {side_rect $side m4 0 [expr {$up * ($tank_bar - 2.0)}] [expr {$pair_rail - 0.3}] [expr {$up * $tank_bar}]}
}

# Draw the fixed capacitor and lift its tank bar to metal5, then drop a metal5 strap over its top plate to the bank bus
# The inner plate edge stays at a fixed distance from the centre line, where the bottom plate meets its ground rail.
# Via4 cannot stack on the MIM cap contact, so every top plate reaches metal5 beside its plate.
proc fixed_half {side net} {
    global fixed_inner fixed_side tank_bar tank_bus pair_rail
    set x [expr {$fixed_inner + $fixed_side / 2.0}]
    set up [expr {$net eq "TP" ? 1 : -1}]
    set outer [expr {$x + $fixed_side / 2.0 - 0.3}]
    cap $side xcfixg[tag $net] $fixed_side $x 0
    side_rect $side m3 $pair_rail -2.0 [expr {$fixed_inner - 0.085}] 2.0
    side_via $side via2 $pair_rail -1.5 [expr {$pair_rail + 0.6}] 1.5
    side_rect $side m4 $outer [expr {$up * 7.0}] [expr {$pair_rail - 0.3}] [expr {$up * $tank_bar}]
    side_rect $side m4 $outer [expr {$up * ($fixed_side / 2.0 - 0.2)}] [expr {$fixed_inner + 0.3}] [expr {$up * 7.0}]
    side_via $side via4 [expr {$outer - 1.0}] [expr {$up * 7.6}] [expr {$pair_rail - 1.5}] [expr {$up * 8.78}]
    side_rect $side m5 [expr {$outer - 0.85}] [expr {$up * 7.0}] [expr {$pair_rail - 1.8}] [expr {$up * 10.5}]
    side_bar $side m5 $x 2.0 [lindex $tank_bus 0] 10.5
}

# Lift top plates on metal4 from top to a via4 just above the bus y
proc lift {side d top bus} {
    side_bar $side m4 $d 0.8 $top [expr {$bus + 1.5}]
    side_via $side via4 [expr {$d - 0.59}] [expr {$bus + 0.2}] [expr {$d + 0.59}] [expr {$bus + 1.38}]
}

# Stack the bank units in their columns, lift each column's top plates, lay each bit's bottom plate sheet and the metal5 bus
# A metal5 plane over the bank would couple into every bottom plate contact, so the metal5 bus stays above the columns.
proc bank_columns {side net} {
    global bank_columns bank_top unit_side sheets tank_bus
    foreach kind {float ground} {
        set w [dict get $unit_side $kind]
        foreach {x column} [dict get $bank_columns $kind] {
            set top $bank_top
            set last [lindex $column 0]
            foreach bit $column {
                if {$bit != $last} {set top [expr {$top - 0.7}]}
                set last $bit
                cap $side xc[string index $kind 0][tag $net]${bit}_[expr {[incr units($kind$bit)] - 1}] $w $x [expr {$top - $w / 2.0}]
                set top [expr {$top - $w - 0.84}]
            }
            lift $side $x [expr {$top + 1.34}] $bank_top
        }
    }
    dict for {key sheet} $sheets {side_rect $side m3 {*}$sheet}
    side_rect $side m5 1.2 [lindex $tank_bus 0] 42.0 [lindex $tank_bus 1]
}

# Draw one bit's switches, resistors and plate routes
# A bit stacked above another runs down its own column on metal2, because metal3 there would pass too close to the lower plate.
proc bank_bit {side net bit places} {
    global tracks resistor_y plate_heads series_top series_pitch sheets bank_bits ground_switch_w plate_resistor_l
    dict with places {}
    lassign $plate_heads head_top head_bottom
    set track [dict get $tracks B$bit]
    set landing [expr {$series_top - ($bank_bits - 1 - $bit) * $series_pitch - $side * 1.0}]
    set from_top [info exists stacked]

    # Place the plate bias resistors, the foot on the bit track and the ring on the ground rail, and bring each plate down to its head
    foreach kind {float ground} {
        set d [set $kind]
        lassign [dict get $sheets $kind$bit] x1 y1 x2 y2
        place [resistor $side $plate_resistor_l] xr[string index $kind 0][tag $net]$bit [expr {$side * $d}] $resistor_y
        shapes $side $d $track [list m1 -0.15 [expr {$head_bottom - 0.5 - $track}] 0.15 0 {via1 {0.03 0.06}} -0.13 -0.13 0.13 0.13]
        shapes $side $d $resistor_y {{via1 {0.03 0.06}} 0.61 -12.3 0.87 -12.04 m2 0.54 -12.2 0.94 -18.09}
        if {$from_top} {
            shapes $side $d $y2 [list m3 -0.3 -0.4 0.3 0.55 via2 -0.14 0.1 0.14 0.38 m2 -0.3 0.44 0.3 [expr {$head_top - 0.3 - $y2}]]
            v1 [expr {$side * $d}] $head_top {0.03 0.06}
        } else {
            side_bar $side m3 $d 0.3 $head_top $y1
            shapes $side $d $head_top {{via1 {0.03 0.06}} -0.13 -0.45 0.13 -0.19 via2 -0.14 0.1 0.14 0.38 m2 -0.2 -0.51 0.2 0.44}
        }
    }

    # Place the grounding switch and tie its source and ring to the ground rail
    set half [expr {$ground_switch_w / 2.0}]
    switch_fet $side xswg[tag $net]$bit $switch $switch_y [expr {1 << $bit}] $ground_switch_w $gates $gate $bit
    side_rect $side m2 $switch [expr {$switch_y - $half + 0.2}] $edge [expr {$switch_y - 0.35}]
    side_rect $side m1 $switch [expr {$switch_y - $half - 0.9}] $edge [expr {$switch_y - $half - 0.67}]
    side_via $side via1 [expr {$rail - 0.13}] [expr {$switch_y - $half - 0.915}] [expr {$rail + 0.13}] [expr {$switch_y - $half - 0.655}] {0.06 0.03}
    side_bar $side m2 $rail 0.25 [expr {$switch_y - $half + 0.2}] -59.5

    # Join the grounded plate to the switch drain, and the floating plate to the series switch
    if {[info exists riser]} {
        side_bar $side m3 $riser 0.3 [expr {$switch_y + $half - 0.68}] [lindex [dict get $sheets ground$bit] 1]
        dot via2 [expr {$side * $riser}] [expr {$switch_y + $half - 0.68}]
    } else {
        if {!$from_top} {side_bar $side m3 $ground 0.3 $jog $head_top; dot via2 [expr {$side * $ground}] $jog}
        side_rect $side m2 [expr {$ground - 0.3}] [expr {$jog - 0.3}] [expr {$switch - 0.2}] [expr {$jog + 0.3}]
    }
    if {[info exists float_riser]} {
        side_bar $side m3 $float_riser 0.3 [lindex [dict get $sheets float$bit] 1] [expr {$landing - 0.2}]
        dot via2 [expr {$side * $float_riser}] $landing
        return
    }
    side_bar $side [expr {$from_top ? "m2" : "m3"}] $float 0.3 $head_top [expr {$landing - ($from_top ? 0.3 : 0.2)}]
    if {!$from_top} {dot via2 [expr {$side * $float}] $landing}
    side_rect $side m2 $float [expr {$landing - 0.3}] [strap_edge [expr {1 << $bit}]] [expr {$landing + 0.3}]
}

# Place a 10 um well hold cap at 6.6 um, lift its top plate on metal4 over its own bottom plate contact to a pad at 39.05 um,
# join the pad to the body spine on metal2, and ground the bottom plate at the edge rail
proc well_cap {side name top well} {
    set y [expr {$top - $::well_cap_side / 2.0}]
    set spine [dict get $::spine_x $well]
    cap $side $name $::well_cap_side $::well_cap_x $y
    shapes $side 0 $top [list m4 9.6 -0.5 11.2 1.1 m4 9.6 0.5 39.28 1.1 via3 38.89 0.64 39.21 0.96 m3 38.8 0.55 39.3 1.05 via2 38.91 0.66 39.19 0.94 \
        m2 39.05 0.6 $spine 1.0 via2 [expr {$spine - 0.14}] 0.66 [expr {$spine + 0.14}] 0.94]
    shapes $side 0 $y {via2 12.87 -0.14 13.15 0.14 m2 13.01 -0.2 44.45 0.2}
}

# Place a varactor on its row and strap it, its gate bar to the line at gate and its well to the route at route
# Diffusion, ring and well are one node, so a metal1 sheet over the fingers joins them. The gate bar runs on metal2 to the centre line.
proc varactor {side name route y nf gate} {
    set half [expr {$nf * 0.32 + 0.835}]
    set x [expr {$side * min(max($route, 0.68 + $half), 43.0 - $half)}]
    set span [expr {($nf - 1) * 0.32 + 0.155}]
    place [device sky130_fd_pr__pfet_01v8_lvt w $::varactor_finger_w l $::varactor_l nf $nf viagl 100 viagr 100] $name $x $y
    crect m1 $x $y [expr {$nf * 0.32 + 0.6}] 0.25
    foreach sign {1 -1} {
        via via1 [expr {$x - $span + 0.03}] [expr {$y + $sign * 0.585 - 0.13}] [expr {$x + $span - 0.03}] [expr {$y + $sign * 0.585 + 0.13}] 0.03
        rect m2 [expr {$x + $sign * $span}] [expr {$y - 0.745}] [expr {$x + $sign * ($span - 0.3)}] [expr {$y + 0.745}]
    }
    rect m2 [expr {$x - $side * $span}] [expr {$y + 0.425}] 0 [expr {$y + 0.745}]
    dot via2 $gate [expr {$y + 0.585}]
    v1 [expr {$side * $route}] $y
    dot via2 [expr {$side * $route}] $y
}

# Draw one side of a varactor band: coupling caps, routes, varactors and the well resistors
# Each coupling cap's top plate joins the band's metal5 bus above its row.
proc band {side net prefix band sections} {
    global well_resistor_l array_centre array_pitch spine_x cell_half row_pitch gate_x riser
    set t [tag $net]
    set array [dict get $band array]
    set count [expr {[llength $sections] / 2}]
    set index 0
    foreach {key section} $sections {
        lassign $section w d top route leave nf parts row well
        set name [string range $key 0 end-1]$t[string index $key end]
        set x [expr {$side * $route}]
        set start [expr {$leave eq "m2" ? [dict get $band turn] : $top - $w - 0.1}]
        cap $side xc$name $w $d [expr {$top - $w / 2.0}]
        lift $side $d [expr {$top - 0.5}] $top
        side_rect $side m5 [expr {$d - 0.8}] [expr {$top + 0.05}] [lindex $riser 1] [expr {$top + 1.65}]
        if {$leave eq "m2"} {jump $x [expr {$top - $w - 0.3}] $start m2}
        for {set part 0} {$part < $parts} {incr part} {
            varactor $side xv$name[expr {$parts > 1 ? "_$part" : ""}] $route [expr {$row - $part * $row_pitch}] $nf [dict get $gate_x [string range $key 0 end-1]]
        }
        # Join the section to its row of the well array, and that row to the well spine
        set y [expr {$array + (($count - 1) / 2.0 - $index) * $array_pitch}]
        route $x $start $y
        set near [expr {$side * ($array_centre - $well_resistor_l / 2.0 - 1.0)}]
        set far [expr {$side * ($array_centre + $well_resistor_l / 2.0 + 1.0)}]
        foreach {head end} [list $near $x $far [expr {$side * [dict get $spine_x $well]}]] {
            v1 $head $y {0.06 0.03}
            rect m2 [expr {min($head, $end) - 0.2}] [expr {$y - 0.2}] [expr {max($head, $end) + 0.2}] [expr {$y + 0.2}]
            dot via2 $end $y
        }
        incr index
    }
    # Place the well resistors, turned, and ground their ring
    place [resistor $side $well_resistor_l nx $count] xr$prefix$t [expr {$side * $array_centre}] $array [expr {$side < 0 ? 90 : 270}]
    set ring [expr {$array + ($count - 1) / 2.0 * $array_pitch + 0.825}]
    side_rect $side m1 [expr {$array_centre + $well_resistor_l / 2.0 + 2.0}] [expr {$ring - 0.2}] [expr {$cell_half - 0.12}] [expr {$ring + 0.03}]
    side_via $side via1 [expr {$cell_half - 0.38}] [expr {$ring - 0.215}] [expr {$cell_half - 0.12}] [expr {$ring + 0.045}] {0.03 0.03}
}

# Draw one tank half: pair, fixed capacitor, bank, varactor bands, the riser to the tank bus, and the ground rails
proc tank_half {side net} {
    global bank_places cell_bottom cell_half riser riser_bottom tank_bus tracking_band tracking_sections main_band main_sections
    puts "vco_core: tank half $net"
    pair_half $side $net
    fixed_half $side $net
    bank_columns $side $net
    foreach {bit places} $bank_places {bank_bit $side $net $bit $places}
    side_rect $side m2 21.0 -59.5 20.0 -8.0
    band $side $net t $tracking_band $tracking_sections
    band $side $net m $main_band $main_sections
    side_rect $side m5 [lindex $riser 0] $riser_bottom [lindex $riser 1] [lindex $tank_bus 1]
    shapes $side 0 0 [list m2 $cell_half $cell_bottom 43.95 -68.4 m3 $cell_half -68.96 43.95 -59.8 via2 44.02 -60.14 44.38 -59.86 via2 44.02 -68.9 44.38 -68.62]
}

# Run a metal3 drop from a device pad to its line
proc line_y {net} {expr {$::channel_top - [lsearch $::lines $net] * $::channel_pitch}}
proc to_line {x y net} {jump $x $y [line_y $net]}
proc filter_line {net} {expr {$::filter_top - [lsearch $::filter_lines $net] * $::channel_pitch}}

# Strap a pfet with the source on its ring
# Sources rise on metal2 to a bar above the ring, drains join on metal3, and the gate leaves from the lower gate bar.
proc source_fet {name x y size source drain gate} {
    lassign $size w l nf
    set pitch [expr {$l + 0.29}]
    set h [expr {$w / double($nf) / 2.0}]
    set edge [expr {$nf * $pitch / 2.0}]
    set span [expr {($nf - 1) * $pitch / 2.0 + $l / 2.0 - 0.02}]
    set bar [expr {$y + $h + 1.4}]
    place [device sky130_fd_pr__pfet_01v8_lvt w [expr {$w / double($nf)}] l $l nf $nf viagl 100] $name $x $y
    rect m1 [expr {$x - $edge - 0.7}] [expr {$y - 0.25}] [expr {$x - $edge}] [expr {$y + 0.25}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf / 2.0) * $pitch}]
        v1 $sx $y {0 0.03}
        if {$i % 2} {dot via2 $sx $y} else {rect m2 [expr {$sx - 0.13}] [expr {$y - 0.16}] [expr {$sx + 0.13}] [expr {$bar + 0.15}]}
    }
    rect m2 [expr {$x - $edge - 0.55}] [expr {$bar - 0.15}] [expr {$x + $edge + 0.13}] [expr {$bar + 0.15}]
    crect m3 $x $y [expr {$edge - $pitch + 0.2}] 0.2
    rect m1 [expr {$x - $span}] [expr {$y - $h - 0.495}] [expr {$x + $edge + 0.33}] [expr {$y - $h - 0.175}]
    rect m1 [expr {$x - $span}] [expr {$y + $h + 0.175}] [expr {$x + $span}] [expr {$y + $h + 0.495}]
    v1 [expr {$x + $edge + 0.14}] [expr {$y - $h - 0.335}] {0.06 0.03}
    to_line [expr {$x - $edge - 0.19}] $bar $source
    to_line [expr {$x - $edge + $pitch}] $y $drain
    to_line [expr {$x + $edge + 0.14}] [expr {$y - $h - 0.335}] $gate
}

# Draw a serpentine of n resistor pieces joined by metal1 jumpers, its first jumper at the top (first 1) or the bottom (-1),
# the jumpers listed in taps tapped to their lines, both ends taken to their lines from the heads at end (1 top, -1 bottom),
# each drop offset from its head on a metal2 stub, and the ring taken to VSS
proc serpentine {name x y l n first taps end ends} {
    place [device sky130_fd_pr__res_high_po_0p35 w 0.35 l $l nx $n viagl 100] $name $x $y
    for {set i 0} {$i < $n - 1} {incr i} {
        set x1 [expr {$x + ($i - ($n - 1) / 2.0) * 0.83}]
        set jumper [expr {$y + ($i % 2 ? -$first : $first) * ($l / 2.0 + 1.9)}]
        rect m1 [expr {$x1 - 0.125}] [expr {$jumper - 0.16}] [expr {$x1 + 0.955}] [expr {$jumper + 0.16}]
        if {[dict exists $taps [expr {$i + 1}]]} {
            v1 [expr {$x1 + 0.415}] $jumper {0.06 0.03}
            to_line [expr {$x1 + 0.415}] $jumper [dict get $taps [expr {$i + 1}]]
        }
    }
    set head [expr {$y + $end * ($l / 2.0 + 1.0)}]
    foreach i [list 0 [expr {$n - 1}]] {net offset} $ends {
        set x1 [expr {$x + ($i - ($n - 1) / 2.0) * 0.83}]
        v1 $x1 $head {0.03 0.06}
        if {$offset != 0} {rect m2 [expr {$x1 + $offset - 0.2}] [expr {$head - 0.2}] $x1 [expr {$head + 0.2}]}
        to_line [expr {$x1 + $offset}] $head $net
    }
    set half [expr {($n - 1) / 2.0 * 0.83 + 0.825}]
    via via1 [expr {$x - $half - 0.04}] [expr {$y - 0.13}] [expr {$x - $half + 0.22}] [expr {$y + 0.13}] {0.03 0.06}
    to_line [expr {$x - $half + 0.09}] $y VSS
}

# Draw one well filter: the folded resistor, its ends up to the well and body lines, and the pass gates across it
# The nfet is on the well side and the pfet on the body side, their gates on the rails below and above the row.
proc well_filter {k x} {
    global filter_l filter_pieces filter_row filter_y pass_w pass_pfet_l gate_l
    set half [expr {($filter_pieces - 1) / 2.0 * 0.83}]
    set head [expr {$filter_y + $filter_l / 2.0 + 1.0}]
    place [device sky130_fd_pr__res_high_po_0p35 w 0.35 l $filter_l nx $filter_pieces viagb 100] xrf$k $x $filter_y
    for {set i 0} {$i < $filter_pieces - 1} {incr i} {
        set x1 [expr {$x - $half + $i * 0.83}]
        set jumper [expr {$filter_y + ($i % 2 ? 1 : -1) * ($filter_l / 2.0 + 1.9)}]
        rect m1 [expr {$x1 - 0.125}] [expr {$jumper - 0.16}] [expr {$x1 + 0.955}] [expr {$jumper + 0.16}]
    }
    foreach end [list [expr {$x - $half}] [expr {$x + $half}]] net [list vwell$k vbody$k] {
        v1 $end $head {0.03 0.06}
        jump $end $head [filter_line $net]
        dot via2 $end $filter_row
    }

    # Place the pass gates, run their sides out on metal2 and their gates to the rails
    set n [expr {$x - 2.0}]
    set p [expr {$x + 2.0}]
    set stripe [expr {$pass_pfet_l / 2.0 + 0.145}]
    place [device sky130_fd_pr__nfet_01v8_lvt w $pass_w l $gate_l nf 1 viagb 100] xbn$k $n $filter_row
    place [device sky130_fd_pr__pfet_01v8_lvt w $pass_w l $pass_pfet_l nf 1 viagt 100] xbp$k $p $filter_row
    foreach d {-1 1} {v1 [expr {$n + $d * 0.22}] $filter_row {0 0.03}; v1 [expr {$p + $d * $stripe}] $filter_row {0 0.03}}
    foreach {x1 x2} [list [expr {$x - $half}] [expr {$n - 0.09}] [expr {$n + 0.09}] [expr {$x - 1.2}] \
            [expr {$x + 1.2}] [expr {$p - $stripe + 0.13}] [expr {$p + $stripe - 0.13}] [expr {$x + $half}]] {
        rect m2 $x1 [expr {$filter_row - 0.16}] $x2 [expr {$filter_row + 0.16}]
    }
    jump [expr {$x - 1.4}] $filter_row [filter_line vbody$k]
    jump [expr {$x + 1.4}] $filter_row [filter_line vwell$k]
    via via1 [expr {$n - 0.13}] [expr {$filter_row - 0.905}] [expr {$n + 0.13}] [expr {$filter_row - 0.645}] {0.03 0}
    via via1 [expr {$p - 0.13}] [expr {$filter_row + 0.69}] [expr {$p + 0.13}] [expr {$filter_row + 0.95}] {0.03 0}
    # Widen the unused gate contacts, which alone are below the metal1 minimum area
    rect m1 [expr {$n - 0.17}] [expr {$filter_row + 0.66}] [expr {$n + 0.17}] [expr {$filter_row + 0.92}]
    rect m1 [expr {$p - 0.17}] [expr {$filter_row - 0.95}] [expr {$p + 0.17}] [expr {$filter_row - 0.69}]
}

load vco_core -silent

# Lay the bit and supply tracks, and draw both tank halves
foreach {net y} $tracks {crect m2 0 $y $cell_half [expr {$net eq "VSS" ? 0.6 : ($net eq "VDD" ? 0.4 : 0.2)}]}
tank_half -1 TP
tank_half 1 TN

# Stack the series switches
foreach {bit bars} $series_gates {
    set y [expr {$series_top - ($bank_bits - 1 - $bit) * $series_pitch}]
    switch_fet 1 xswf$bit 0 $y [expr {1 << $bit}] $series_switch_w $bars [dict get $series_bb $bit] $bit
    rect m1 -5.45 [expr {$y - $series_switch_w / 2.0 - 0.9}] 0 [expr {$y - $series_switch_w / 2.0 - 0.67}]
}
shapes 1 0 0 {m1 -5.45 -60.0 -5.15 -33.84 {via1 {0.03 0.06}} -5.43 -60.13 -5.17 -59.87}

# Place the bit inverters
# Offset the inverter cells, because the generator moves a device with one gate contact inside its cell.
set inverter_pfet [device sky130_fd_pr__pfet_01v8 w $inverter_pfet_w l $gate_l nf 1 topc 0 viagt 100]
set inverter_nfet [device sky130_fd_pr__nfet_01v8 w $inverter_nfet_w l $gate_l nf 1 botc 0 viagb 100]
set inverter_shapes {
    m1 -0.145 -57.3 0.145 -55.2 m1 -0.5 -56.4 0 -56.08 m2 0.07 -58.06 0.37 -53.92 m2 0.07 -56.0 0.8 -55.6
    m1 -0.335 -53.8 -0.105 -53.3 m1 -0.335 -58.6 -0.105 -58.15 {via1 {0 0.03}} 0.09 -54.65 0.35 -53.95
    {via1 {0 0.03}} 0.09 -58.03 0.35 -57.77 via1 -0.63 -56.37 -0.37 -56.11 via2 -0.64 -56.38 -0.36 -56.1 via2 0.36 -55.94 0.64 -55.66
}
for {set bit 0} {$bit < $bank_bits} {incr bit} {
    set x [expr {(($bank_bits - 1) / 2.0 - $bit) * $inverter_pitch}]
    place $inverter_pfet xinvp$bit $x -54.48
    place $inverter_nfet xinvn$bit $x -57.745
    shapes 1 $x 0 $inverter_shapes
    drop [expr {$x - 0.5}] -56.3 B$bit
}
shapes 1 0 0 {
    nwell -4.7 -55.9 4.7 -53.06 m1 -4.4 -53.44 5.4 -53.21 m1 4.8 -53.55 5.4 -53.09 via1 4.97 -53.45 5.23 -53.19
    via2 4.96 -53.46 5.24 -53.18 m1 -5.45 -58.74 4.4 -58.51
}
drop 5.1 -53.35 VDD

# Run the floating gate line to the feed and the VTRK line to the hold cap
jump -0.35 [dict get $gate_tops vtf] $feed_y
route 0.35 [dict get $gate_tops vtrk] $hold_y

# Place the floating gate feed, its heads either side and VTRK's to the left, bring VTRK in on metal4 from the left edge
# and join it to the grounded gates
set head [expr {$feed_resistor_l / 2.0 + 1.0}]
place [device sky130_fd_pr__res_high_po_0p35 w 0.35 l $feed_resistor_l viagl 100] xrtf 0 $feed_y 90
foreach x [list -$head $head] {v1 $x $feed_y {0.06 0.03}}
shapes 1 0 $feed_y [list m2 -0.55 -0.2 [expr {$head + 0.2}] 0.2 m1 -44.33 0.625 [expr {-$head - 1.0}] 0.855 {via1 {0.03 0.03}} -44.33 0.61 -44.07 0.87]
edge_pin -$head $feed_y 0.25 0.25
jump -$head $feed_y $feed_join
shapes 1 0 $feed_join [list m2 [expr {-$head - 0.2}] -0.2 0.55 0.2 via2 0.21 -0.14 0.49 0.14]

# Place the VTRK hold cap beside the grounded gate line, its bottom plate contact at 8.41 um run to the edge rail, and the well hold caps
cap 1 xctg $hold_side [expr {2.0 + $hold_side / 2.0}] $hold_y
shapes 1 0 $hold_y {m4 0.1 -0.8 2.6 0.8 via3 0.19 -0.16 0.51 0.16 via2 8.27 -0.14 8.55 0.14 m2 8.41 -0.2 44.45 0.2}
foreach {left right top} $well_caps {well_cap -1 xcwell$left $top vbody$left; well_cap 1 xcwell$right $top vbody$right}

# Lay the lines and the ground line out to the rails
foreach net $lines {
    set reach [expr {$net eq "VSS" ? $cell_half : 39.5}]
    rect m2 -$reach [expr {[line_y $net] - 0.2}] $reach [expr {[line_y $net] + 0.2}]
}

# Lay the filter lines, take each well down to its own and run the body spines past the channel to theirs
foreach k $wells {
    set body [filter_line vbody$k]
    set well [filter_line vwell$k]
    rect m2 -43.65 [expr {$body - 0.2}] 43.65 [expr {$body + 0.2}]
    rect m2 -39.0 [expr {$well - 0.2}] 36.5 [expr {$well + 0.2}]
    jump [dict get $well_drops $k] [line_y vwell$k] $well
}
foreach {body x} $spine_x {
    foreach side {-1 1} {route [expr {$side * $x}] $spine_top [filter_line $body]; dot via2 [expr {$side * $x}] [filter_line $body]}
}

# Bring the supply down on metal4 from the VDD track to the VDD line, and on down to the pin on metal3
lassign [list [line_y VDD] [dict get $tracks VDD]] y track
rect m4 [lindex $supply_x 0] [expr {$y - 0.3}] [lindex $supply_x 1] $track
rect m4 [expr {$supply - 0.25}] [expr {$track - 0.3}] [lindex $supply_x 1] [expr {$track + 0.3}]
rect m4 $landing [expr {$y - 0.3}] [lindex $supply_x 1] [expr {$y + 0.3}]
stack $supply $track
stack $landing $y
route $landing $y $cell_bottom

# Place the mirrors above the channel, and the followers and the junction replica below it
source_fet xmref [dict get $upper_places xmref] $upper_y $mirror VDD pref pref
foreach k $wells {source_fet xmsrc$k [dict get $upper_places xmsrc$k] $upper_y $mirror VDD vwell$k pref}
foreach k $wells {source_fet xrep$k [dict get $lower_places xrep$k] $lower_y $replica vwell$k vfoot vdiv$k}
source_fet xdiode [dict get $lower_places xdiode] $lower_y $junction vjunc vfoot vfoot

# Place the isolation resistor on the gate line 2 um above the mirrors, VCTRL in from the left edge
set isolation_y [expr {$upper_y + 2.0}]
set vctrl_y [expr {$isolation_y - $isolation_l / 2.0 - 1.0}]
place [device sky130_fd_pr__res_high_po_0p35 w 0.35 l $isolation_l viagl 100] xriso 0 $isolation_y
foreach y [list [expr {$isolation_y + $isolation_l / 2.0 + 1.0}] $vctrl_y] {v1 0 $y {0.06 0.03}}
jump 0 [dict get $gate_tops vctrl] [expr {$isolation_y + $isolation_l / 2.0 + 1.0}]
edge_pin 0 $vctrl_y
v1 -0.74 $isolation_y {0.03 0.06}
to_line -0.74 $isolation_y VSS

# Place the string switch, EN in from the left edge
set x [dict get $upper_places xdivsw]
set enable_y [expr {$upper_y + $enable_switch_w / 2.0 + 0.36}]
place [device sky130_fd_pr__nfet_01v8 w $enable_switch_w l $gate_l nf 1 viagl 100] xdivsw $x $upper_y
shapes 1 $x $upper_y {
    m1 -0.79 -0.3 -0.22 0.3 {via1 {0 0.03}} 0.09 -0.4 0.35 0.4 m2 0.09 -0.2 0.9 0.2 m1 -0.145 -2.55 0.145 -2.16
    {via1 {0.06 0.03}} -0.13 2.23 0.13 2.49 {via1 {0.03 0.06}} -0.92 -1.63 -0.66 -1.37
}
to_line [expr {$x + 0.9}] $upper_y vfoot
edge_pin $x $enable_y
to_line [expr {$x - 0.79}] [expr {$upper_y - 1.5}] VSS

# Place the tap string below the channel, odd taps on the upper jumpers, and the reference resistors above the channel
set taps {}
foreach k $wells {dict set taps $k vdiv$k}
serpentine xrdiv [dict get $lower_places xrdiv] $string_y $string_l $string_units 1 $taps -1 {vjunc -1.5 VDD 0}
serpentine xrref [dict get $upper_places xrref] $reference_y $piece_l $reference_pieces -1 {} 1 {pref 0 vfoot 0}

# Draw the well filters, the resistors under a row of pass gates between the gate rails
# Both resistor ends sit at the top, so each end and each pass gate side drops straight to its line.
foreach {k x} $filter_columns {well_filter $k $x}

# Lay the gate rails and the supply bars along the row, and the ground bar under the resistor rings
set y $filter_row
shapes 1 0 $y [list m2 -40.4 -1.05 [expr {[lindex $filter_columns end] - 1.8}] -0.75 m2 -41.4 0.75 [expr {[lindex $filter_columns end] + 2.2}] 1.05 \
    m1 -42.6 1.215 39.1 1.445 m1 -39.9 -1.4 44.36 -1.17 {via1 {0.03 0.03}} 44.07 -1.415 44.33 -1.155]
v1 $landing [expr {$y + 1.33}] {0.03 0.06}
dot via2 $landing [expr {$y + 1.33}]
set ring [expr {$filter_y - $filter_l / 2.0 - 2.73}]
shapes 1 0 $ring {m1 -44.36 -0.03 44.36 0.2 {via1 {0.03 0.03}} -44.33 -0.045 -44.07 0.215 {via1 {0.03 0.03}} 44.07 -0.045 44.33 0.215}

# Place the bypass inverter at the left end of the row, BYPASS in from the left edge
# The bit inverters' shapes are reused, moved by dy, and the inverter's supply bar is widened up to the row's.
set dy [expr {$y + 54.365}]
place $inverter_pfet xbypassp $bypass_x [expr {$dy - 54.48}]
place $inverter_nfet xbypassn $bypass_x [expr {$dy - 57.745}]
shapes 1 $bypass_x $dy $inverter_shapes
shapes 1 $bypass_x $dy {m1 -0.765 -53.44 0.765 -53.15}
shapes 1 0 $dy [list m1 -44.36 -58.74 [expr {$bypass_x + 0.77}] -58.51 {via1 {0.03 0.03}} -44.33 -58.755 -44.07 -58.495]
route [expr {$bypass_x + 0.5}] [expr {$dy - 55.8}] [expr {$y + 0.9}]
dot via2 [expr {$bypass_x + 0.5}] [expr {$y + 0.9}]
route [expr {$bypass_x - 0.5}] [expr {$dy - 56.24}] $bypass_pin
edge_pin [expr {$bypass_x - 0.5}] $bypass_pin
rect m3 [expr {$bypass_x - 0.7}] [expr {$bypass_pin - 0.2}] [expr {$bypass_x + 1.7}] [expr {$bypass_pin + 0.2}]
route [expr {$bypass_x + 1.5}] $bypass_pin [expr {$y - 0.9}]
dot via2 [expr {$bypass_x + 1.5}] [expr {$y - 0.9}]

# Label the ports
set fixed_x [expr {$fixed_inner + $fixed_side / 2.0}]
pin TP m5 [expr {-$fixed_x - 2.0}] 9.5 [expr {-$fixed_x + 2.0}] 10.5
pin TN m5 [expr {$fixed_x - 2.0}] 9.5 [expr {$fixed_x + 2.0}] 10.5
foreach {name y} [list VTRK $feed_y VCTRL $vctrl_y EN $enable_y BYPASS $bypass_pin] {pin $name m4 -$cell_half [expr {$y - 0.3}] [expr {0.5 - $cell_half}] [expr {$y + 0.3}]}
foreach bit {0 1 2 3} {pin B$bit m2 -$cell_half [expr {[dict get $tracks B$bit] - 0.2}] -43.6 [expr {[dict get $tracks B$bit] + 0.2}]}
pin VDD m3 [expr {$landing - 0.2}] $cell_bottom [expr {$landing + 0.2}] [expr {$cell_bottom + 0.5}]
pin VSS m2 -$cell_half $cell_bottom [expr {0.5 - $cell_half}] [expr {$cell_bottom + 0.5}]

# Write the layout
puts "vco_core: writing"
select top cell
writeall force
gds write vco_core.gds
quit -noprompt
