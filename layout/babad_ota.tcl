file mkdir build/layout

# drawing helpers
proc um {value} { format %.3f [expr {round($value * 200) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0]um [um $y0]um [um $x1]um [um $y1]um
    paint $layer
}

# a single cut from metal n to n+1
proc via {level x y {half_width 0.2} {half_height 0.2}} {
    rect m$level [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
    rect m[expr {$level + 1}] [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# two by two cuts from metal n to n+1
proc via_block {level x y} {
    rect m$level [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] [expr {$y + 0.36}]
    rect m[expr {$level + 1}] [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] [expr {$y + 0.36}]
    rect via$level [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# a tie rail up to a metal5 rail
proc stack {x y} {
    foreach level {1 2 3 4} { via_block $level $x $y }
}

proc label_port {name layer x y} {
    box values [um $x]um [um $y]um [um $x]um [um $y]um
    label $name c $layer
    select area label
    port make
    select clear
}

# finger geometry of the kit's MOS generator, centred on the cell origin
proc stripe {x fingers length index} { expr {$x + ($index - $fingers / 2.0) * ($length + 0.38)} }

proc indices {from to {step 2}} {
    set list {}
    for {set k $from} {$k <= $to} {incr k $step} { lappend list $k }
    return $list
}

# via1 columns on the chosen source/drain stripes
proc stripe_vias {x fingers length chosen y0 y1} {
    foreach k $chosen {
        set s [stripe $x $fingers $length $k]
        rect via1 [expr {$s - 0.1}] $y0 [expr {$s + 0.1}] $y1
    }
}

# metal1 from the chosen stripes down into the tie rail of the row
proc to_rail {x fingers length chosen top rail} {
    foreach k $chosen {
        set s [stripe $x $fingers $length $k]
        rect m1 [expr {$s - 0.13}] $rail [expr {$s + 0.13}] $top
    }
}

# strap bands of a 5 um row with its gate bar on top: strap y0 y1, vias y0 y1
proc band {name y} {
    switch $name {
        top    { list $y [expr {$y + 2.22}] [expr {$y + 0.05}] [expr {$y + 2.17}] }
        bottom { list [expr {$y - 2.47}] [expr {$y - 0.4}] [expr {$y - 2.42}] [expr {$y - 0.45}] }
    }
}

proc band_middle {name y} {
    set edges [band $name $y]
    expr {([lindex $edges 0] + [lindex $edges 1]) / 2.0}
}

# the generator's gate bar has notches between its via pads: fill it over its whole span
proc gate_bar {x fingers length y} {
    rect m2 [stripe $x $fingers $length 0] [expr {$y + 2.48}] [stripe $x $fingers $length $fingers] [expr {$y + 2.77}]
}

proc strap {x0 x1 edges} { rect m2 $x0 [lindex $edges 0] $x1 [lindex $edges 1] }

proc strap_vias {x fingers length chosen edges} { stripe_vias $x $fingers $length $chosen [lindex $edges 2] [lindex $edges 3] }

# a via column over the height of a strap band, two or three cuts wide
proc band_via {level x edges {half_width 0.31}} {
    rect via$level [expr {$x - $half_width}] [lindex $edges 2] [expr {$x + $half_width}] [lindex $edges 3]
}

# cut arrays from a metal2 strap band up to metal5 over its whole length
proc band_stack {x0 x1 edges} {
    foreach level {2 3 4} {
        rect m[expr {$level + 1}] $x0 [lindex $edges 0] $x1 [lindex $edges 1]
        rect via$level [expr {$x0 + 0.05}] [lindex $edges 2] [expr {$x1 - 0.05}] [lindex $edges 3]
    }
}

# tie rail 1 um high centred on y (kind p: substrate, n: well)
proc tie {kind x0 x1 y} {
    rect ${kind}sd $x0 [expr {$y - 0.5}] $x1 [expr {$y + 0.5}]
    rect m1 $x0 [expr {$y - 0.5}] $x1 [expr {$y + 0.5}]
    rect ${kind}sc [expr {$x0 + 0.15}] [expr {$y - 0.35}] [expr {$x1 - 0.15}] [expr {$y + 0.35}]
}

# device cells
proc device {cell type parameters} {
    cellname create $cell
    load $cell
    set fixed {guard 0 doports 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 100}
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] $fixed $parameters]
}

proc place {cell x y {orient {}}} {
    load babad_ota
    getcell $cell {*}$orient child 0 0 parent [um $x]um [um $y]um
}

device load sg13_lv_pmos {w 5 l 1 nf 24}
device output sg13_lv_pmos {w 5 l 0.4 nf 70}
device source_switch sg13_lv_pmos {w 5 l 0.13 nf 80}
device reset sg13_lv_pmos {w 2 l 0.13 nf 1}
device bias_switch sg13_lv_pmos {w 5 l 0.13 nf 2}
device bias_source sg13_lv_pmos {w 5 l 0.5 nf 4}
device divider_switch sg13_lv_pmos {w 1 l 0.13 nf 1}
device cascode sg13_lv_nmos {w 5 l 1 nf 12}
device pair sg13_lv_nmos {w 5 l 0.15 nf 36 botc 1 conn_gates 0 viagate 0}
device tail_switch sg13_lv_nmos {w 5 l 0.13 nf 8}
device tail_16 sg13_lv_nmos {w 5 l 0.5 nf 16}
device tail_17 sg13_lv_nmos {w 5 l 0.5 nf 17}
device sink_cascode sg13_lv_nmos {w 5 l 0.13 nf 20}
device sink sg13_lv_nmos {w 5 l 0.5 nf 42}
device sink_diode sg13_lv_nmos {w 3 l 0.13 nf 1}
device small_switch sg13_lv_nmos {w 1 l 0.13 nf 1}
device nulling rppd {w 2 l 2.2 bar 0}
device divider rppd {w 0.5 l 32 bar 0}
device drop rppd {w 0.5 l 33 bar 0}
device miller cap_cmim {w 45 l 45}

cellname create babad_ota
load babad_ota

# floorplan: rows from the top, the two halves mirrored about x = 0
set switch_row 7.5
set load_rows {0.0 -7.5}
set upper_row [lindex $load_rows 0]
set lower_row [lindex $load_rows 1]
set cascode_rows {-15.5 -23.0 -30.5 -38.0}
set sink_cascode_row [lindex $cascode_rows 0]
set sink_row [lindex $cascode_rows 1]
set pair_row -45.5
set tail_row -53.0
set bias_row -60.5
set output_x 71.8
set output_gate 46.0
set sink_cascode_x 64.0
set edge 101.6
set side 50.0
set capacitor_y -54.1
set nulling_x 29.0
set nulling_y [expr {[lindex $cascode_rows 2] + 1.11}]
set source_risers {52.2 55.8 59.4 64.25 69.0 72.6 76.2 79.8 83.4 87.0 90.6}
set pair_riser 11.0
set pin_riser 10.0
set switch_x 14.0
set stack_x 18.88
set lane_first 19.5
set lane_vbn 20.8
set lane_pdb 22.1
set lane_sink 23.4
set lane_divider 24.7
set lane_pd 26.0
set sink_casc_bus -13.5
set vdd_rails [list [expr {$switch_row - 3.7}] [expr {$upper_row - 3.7}] [expr {$lower_row - 3.7}]]
set vss_rail [expr {$sink_row - 3.7}]
set tail_rail [expr {$tail_row - 3.7}]

# well and tie rails
rect nwell [expr {-$edge}] -12.1 $edge [expr {$switch_row + 3.2}]
foreach y $vdd_rails { tie n [expr {0.5 - $edge}] [expr {$edge - 0.5}] $y }
tie p -71.5 71.5 [expr {$sink_cascode_row - 3.7}]
tie p -71.5 71.5 $vss_rail
foreach y [list [lindex $cascode_rows 2] [lindex $cascode_rows 3] $pair_row $tail_row $bias_row] {
    tie p -18.8 18.8 [expr {$y - 3.7}]
}

# metal1 jumpers between the tie rails; the tail stack sits where they would cross the pair row
foreach sign {-1 1} {
    rect m1 [expr {$sign * 17.0}] -11.7 [expr {$sign * 17.8}] -3.2
    rect m1 [expr {$sign * 18.0}] [expr {[lindex $cascode_rows 3] - 4.2}] [expr {$sign * 18.8}] -18.7
    rect m1 [expr {$sign * 18.0}] -80.5 [expr {$sign * 18.8}] [expr {$pair_row - 3.2}]
}

# supply on metal5: vdd rails over the lower well ties, a sheet from the upper tie over the switch row and spines
# between them, and vss over the sink row's ties with spines to the tail row
set vdd_sheet [list [expr {[lindex $vdd_rails 0] - 0.8}] [expr {$switch_row + 2.22}]]
foreach y [lrange $vdd_rails 1 2] {
    rect m5 [expr {0.5 - $edge}] [expr {$y - 0.8}] [expr {$edge - 0.5}] [expr {$y + 0.8}]
}
rect m5 [expr {0.5 - $edge}] [lindex $vdd_sheet 0] [expr {$edge - 0.5}] [lindex $vdd_sheet 1]
foreach y $vdd_rails {
    foreach x {2.0 6.0 14.0} {
        stack $x $y
        stack [expr {-$x}] $y
    }
}
foreach x [list [expr {1.3 - $edge}] 0 [expr {$edge - 1.3}]] {
    rect m5 [expr {$x - 0.8}] [lindex $vdd_rails 2] [expr {$x + 0.8}] [lindex $vdd_sheet 0]
}
rect m5 -70.0 [expr {$vss_rail - 0.8}] 70.0 [expr {$vss_rail + 0.8}]
rect m5 -15.5 [expr {$tail_rail - 0.5}] 15.5 [expr {$tail_rail + 0.5}]
foreach sign {-1 1} {
    rect m5 [expr {$sign * 15.0 - 0.5}] $tail_rail [expr {$sign * 15.0 + 0.5}] $vss_rail
    foreach x {2.5 5.5 8.0 15.0 33.0 36.5 40.0 43.5 47.0 50.5 54.0 57.5 60.0 64.25 69.0} {
        stack [expr {$sign * $x}] $vss_rail
    }
    foreach y [list [lindex $cascode_rows 2] [lindex $cascode_rows 3] $pair_row] {
        stack [expr {$sign * 15.0}] [expr {$y - 3.7}]
    }
    foreach x {3.0 7.0 11.0 15.0} {
        stack [expr {$sign * $x}] $tail_rail
    }
}

# TopMetal1 over the vdd sheet, because the sheet alone would drop about 0.6 mV from the axis to each switch
rect m6 [expr {0.5 - $edge}] [lindex $vdd_sheet 0] [expr {$edge - 0.5}] [expr {$switch_row + 2.6}]

# first-stage loads M7/M8, ABBA in the upper row and BAAB in the lower one; first_p takes the top band of
# the upper row and the bottom band of the lower one, so each output sits beside the vcmfb bar once
foreach y $load_rows order {{0 3} {1 2}} first_band {top bottom} second_band {bottom top} {
    place load 0 $y
    gate_bar 0 24 1 $y
    set first_p {}
    set first_n {}
    foreach unit [indices 0 11 1] {
        if {[lsearch $order [expr {$unit % 4}]] >= 0} {
            lappend first_p [expr {2 * $unit + 1}]
        } else {
            lappend first_n [expr {2 * $unit + 1}]
        }
    }
    strap -19.75 16.69 [band $first_band $y]
    strap -16.69 19.75 [band $second_band $y]
    strap_vias 0 24 1 $first_p [band $first_band $y]
    strap_vias 0 24 1 $first_n [band $second_band $y]
    to_rail 0 24 1 [indices 0 24] [expr {$y - 2.45}] [expr {$y - 3.3}]
    via_block 2 [expr {-$lane_first}] [band_middle $first_band $y]
    via_block 2 $lane_first [band_middle $second_band $y]
}
foreach sign {-1 1} {
    rect m3 [expr {$sign * 10.0 - 0.2}] [expr {$lower_row + 2.48}] [expr {$sign * 10.0 + 0.2}] [expr {$upper_row + 2.77}]
    via 2 [expr {$sign * 10.0}] [expr {$upper_row + 2.625}] 0.2 0.145
    via 2 [expr {$sign * 10.0}] [expr {$lower_row + 2.625}] 0.2 0.145
}

# power-down pull-ups M9/M10 beside the loads
foreach sign {-1 1} {
    set x [expr {$sign * 30.0}]
    place reset $x $lower_row
    set drain [expr {$x - $sign * 0.255}]
    set source [expr {$x + $sign * 0.255}]
    rect m1 [expr {$source - 0.13}] [expr {$lower_row - 3.3}] [expr {$source + 0.13}] [expr {$lower_row - 0.95}]
    rect via1 [expr {$drain - 0.1}] [expr {$lower_row - 0.95}] [expr {$drain + 0.1}] [expr {$lower_row - 0.05}]
    rect m2 [expr {min($drain, $sign * 19.25)}] [expr {$lower_row - 1.8}] [expr {max($drain, $sign * 19.25)}] [expr {$lower_row + 0.3}]
    rect m2 [expr {min($x, $sign * ($lane_pdb - 0.2))}] [expr {$lower_row + 0.98}] [expr {max($x, $sign * ($lane_pdb - 0.2))}] [expr {$lower_row + 1.27}]
    via 2 [expr {$sign * $lane_pdb}] [expr {$lower_row + 1.125}] 0.2 0.145
}

# second stage M11/M12, each in two rows of 70 fingers, the output on the top band and the source on the bottom one
foreach sign {-1 1} {
    set x [expr {$sign * $output_x}]
    foreach y $load_rows {
        place output $x $y
        gate_bar $x 70 0.4 $y
        strap [expr {$x - 27.43}] [expr {$x + 27.43}] [band top $y]
        strap [expr {$x - 27.43}] [expr {$x + 27.43}] [band bottom $y]
        strap_vias $x 70 0.4 [indices 1 69] [band top $y]
        strap_vias $x 70 0.4 [indices 0 70] [band bottom $y]
        via 2 [expr {$sign * $output_gate}] [expr {$y + 2.625}] 0.2 0.145
    }
    rect m3 [expr {$sign * $output_gate - 0.2}] [expr {$lower_row + 2.48}] [expr {$sign * $output_gate + 0.2}] [expr {$upper_row + 2.77}]
    rect m2 [expr {min($x, $sign * ($lane_first - 0.2))}] [expr {$upper_row + 2.48}] [expr {max($x, $sign * ($lane_first - 0.2))}] [expr {$upper_row + 2.77}]
    via 2 [expr {$sign * $lane_first}] [expr {$upper_row + 2.625}] 0.2 0.145
}

# source switches MS11/MS12 over the second stage: vdd on the top band up to the sheet and through TopVia1,
# source_p or source_n on the bottom band down to both rows of M11 or M12
foreach sign {-1 1} {
    set x [expr {$sign * $output_x}]
    place source_switch $x $switch_row
    strap [expr {$x - 20.53}] [expr {$x + 20.53}] [band top $switch_row]
    strap [expr {$x - 20.53}] [expr {$x + 20.53}] [band bottom $switch_row]
    strap_vias $x 80 0.13 [indices 0 80] [band top $switch_row]
    strap_vias $x 80 0.13 [indices 1 79] [band bottom $switch_row]
    band_stack [expr {$x - 20.53}] [expr {$x + 20.53}] [band top $switch_row]
    rect via5 [expr {$x - 20.4}] [expr {[band_middle top $switch_row] - 0.75}] [expr {$x + 20.4}] [expr {[band_middle top $switch_row] + 0.75}]
    foreach offset $source_risers {
        set riser [expr {$sign * $offset}]
        rect m3 [expr {$riser - 0.6}] [expr {$lower_row - 2.47}] [expr {$riser + 0.6}] [expr {$switch_row - 0.4}]
        foreach y [list $switch_row $upper_row $lower_row] {
            band_via 2 $riser [band bottom $y] 0.515
        }
    }
}

# pd along the switch gates, and up to them on both sides of the axis so that first_p and first_n cross it alike
rect m2 [expr {-$output_x - 20.4}] [expr {$switch_row + 2.48}] [expr {$output_x + 20.4}] [expr {$switch_row + 2.77}]
foreach sign {-1 1} {
    rect m3 [expr {$sign * $lane_pd - 0.2}] [expr {$lower_row + 2.625}] [expr {$sign * $lane_pd + 0.2}] [expr {$switch_row + 2.625}]
    via 2 [expr {$sign * $lane_pd}] [expr {$switch_row + 2.625}] 0.2 0.145
}

# sink bias M19 to M21, right of the loads; divider_top runs down lane_divider
place divider_switch 33.0 $lower_row
place bias_switch 36.0 $lower_row
place bias_source 40.0 $lower_row
gate_bar 36.0 2 0.13 $lower_row
gate_bar 40.0 4 0.5 $lower_row
rect m1 32.615 [expr {$lower_row - 3.3}] 32.875 [expr {$lower_row - 0.45}]
to_rail 36.0 2 0.13 {0 2} [expr {$lower_row - 2.45}] [expr {$lower_row - 3.3}]
strap 35.87 41.89 [band top $lower_row]
strap_vias 36.0 2 0.13 {1} [band top $lower_row]
strap_vias 40.0 4 0.5 {0 2 4} [band top $lower_row]
strap 38.99 41.01 [band bottom $lower_row]
strap_vias 40.0 4 0.5 {1 3} [band bottom $lower_row]
via_block 2 40.0 [expr {$lower_row - 1.435}]
rect m3 39.8 [expr {$sink_casc_bus - 0.2}] 40.2 [expr {$lower_row - 1.435}]
via_block 3 40.0 $sink_casc_bus
rect m2 [expr {$lane_pd - 0.2}] [expr {$lower_row + 2.48}] 35.49 [expr {$lower_row + 2.77}]
via 2 $lane_pd [expr {$lower_row + 2.625}] 0.2 0.145
rect m2 32.7 [expr {$lower_row + 0.48}] 33.3 [expr {$lower_row + 0.77}]
via 2 33.0 [expr {$lower_row + 0.625}] 0.2 0.145
rect m3 32.8 [expr {$lower_row + 0.625}] 33.2 [expr {$lower_row + 2.625}]
via 2 33.0 [expr {$lower_row + 2.625}] 0.2 0.145
rect via1 33.155 [expr {$lower_row - 0.4}] 33.355 [expr {$lower_row + 0.2}]
rect m2 33.105 [expr {$lower_row - 0.45}] 33.405 [expr {$lower_row + 0.25}]
via_block 2 33.255 [expr {$lower_row - 0.2}]
rect m3 33.055 -12.7 33.455 [expr {$lower_row - 0.2}]
via_block 3 33.255 -12.5
rect m4 $lane_divider -12.7 33.455 -12.3
via_block 3 $lane_divider -12.5
rect m3 [expr {$lane_divider - 0.2}] -68.2 [expr {$lane_divider + 0.2}] -12.5

# cascodes M3/M4 in four rows on the axis, M3 left and M4 right
foreach y $cascode_rows {
    foreach sign {-1 1} {
        set x [expr {$sign * 9.2}]
        place cascode $x $y
        gate_bar $x 12 1 $y
        strap [expr {min($x - 8.41, $sign * 19.75)}] [expr {max($x + 8.41, $sign * 19.75)}] [band top $y]
        strap [expr {$x - 8.41}] [expr {$x + 8.41}] [band bottom $y]
        strap_vias $x 12 1 [indices 1 11] [band top $y]
        strap_vias $x 12 1 [indices 0 12] [band bottom $y]
        via_block 2 [expr {$sign * $lane_first}] [band_middle top $y]
        via_block 2 [expr {$sign * $pair_riser}] [band_middle bottom $y]
    }
    rect m2 -0.92 [expr {$y + 2.48}] 0.92 [expr {$y + 2.77}]
    via 2 0 [expr {$y + 2.625}] 0.2 0.145
}

# input pair M1/M2: units of two fingers in the order ABBA BAAB ABBA BAAB, two dummies at each end
place pair 0 $pair_row
rect m2 [expr {-$pair_riser - 0.4}] [expr {$pair_row + 1.0}] 9.7 [expr {$pair_row + 2.33}]
rect m2 -15.8 [expr {$pair_row - 0.665}] 15.8 [expr {$pair_row + 0.665}]
rect m2 -9.7 [expr {$pair_row - 2.33}] [expr {$pair_riser + 0.4}] [expr {$pair_row - 1.0}]
set drain_a {}
set drain_b {}
set gate_a {}
set gate_b {}
foreach unit [indices 0 15 1] {
    if {[lsearch {0 3 5 6} [expr {$unit % 8}]] >= 0} {
        lappend drain_a [expr {2 * $unit + 3}]
        lappend gate_a [expr {2 * $unit + 2}] [expr {2 * $unit + 3}]
    } else {
        lappend drain_b [expr {2 * $unit + 3}]
        lappend gate_b [expr {2 * $unit + 2}] [expr {2 * $unit + 3}]
    }
}
stripe_vias 0 36 0.15 $drain_a [expr {$pair_row + 1.05}] [expr {$pair_row + 2.28}]
stripe_vias 0 36 0.15 $drain_b [expr {$pair_row - 2.28}] [expr {$pair_row - 1.05}]
stripe_vias 0 36 0.15 [concat {0 1} [indices 2 34] {35 36}] [expr {$pair_row - 0.615}] [expr {$pair_row + 0.615}]

# pair_p and pair_n rise beside the pair, mirrored, each from below the tail band
foreach sign {-1 1} drain_y {1.665 -1.665} {
    set x [expr {$sign * $pair_riser}]
    via_block 2 $x [expr {$pair_row + $drain_y}]
    rect m3 [expr {$x - 0.4}] [expr {$pair_row - 2.33}] [expr {$x + 0.4}] [expr {[lindex $cascode_rows 0] - 0.4}]
}

# dummies: both gates to the outer stripes, which the tail band holds
foreach sign {-1 1} {
    rect m1 [expr {min($sign * 9.67, $sign * 8.88)}] [expr {$pair_row + 2.3}] [expr {max($sign * 9.67, $sign * 8.88)}] [expr {$pair_row + 2.93}]
    rect m1 [expr {min($sign * 9.67, $sign * 8.6)}] [expr {$pair_row + 2.61}] [expr {max($sign * 9.67, $sign * 8.6)}] [expr {$pair_row + 2.93}]
}

# gate pads of the pair, grown outwards to the minimum metal1 area
foreach finger [indices 0 35 1] {
    set x [expr {($finger - 17.5) * 0.53}]
    rect m1 [expr {$x - 0.145}] [expr {$pair_row + 2.61}] [expr {$x + 0.145}] [expr {$pair_row + 2.93}]
    rect m1 [expr {$x - 0.145}] [expr {$pair_row - 2.93}] [expr {$x + 0.145}] [expr {$pair_row - 2.61}]
}
# a via on each gate pad of one input
proc gate_vias {fingers y} {
    foreach finger $fingers {
        set x [expr {($finger - 17.5) * 0.53}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}
gate_vias $gate_a [expr {$pair_row + 2.72}]
gate_vias $gate_b [expr {$pair_row - 2.72}]

# vin gate strap
rect m2 -7.3 [expr {$pair_row - 2.84}] [expr {$pin_riser + 0.2}] [expr {$pair_row - 2.6}]

# vip gate strap
rect m2 [expr {-$pin_riser - 0.2}] [expr {$pair_row + 2.6}] 7.3 [expr {$pair_row + 2.84}]

# input pins on metal3, mirrored, each across the whole row
foreach sign {-1 1} gate_y {2.72 -2.72} {
    set x [expr {$sign * $pin_riser}]
    via 2 $x [expr {$pair_row + $gate_y}] 0.2 0.12
    rect m3 [expr {$x - 0.2}] [expr {$pair_row - 3.5}] [expr {$x + 0.2}] [expr {$pair_row + 3.5}]
}

# tail switches M6 (tail to tail_stack) and M25 (tail_stack to tail_mirror), half of each on either side
foreach sign {-1 1} {
    set switch [expr {$sign * $switch_x}]
    set stacked [expr {$sign * $stack_x}]
    place tail_switch $switch $pair_row
    place tail_switch $stacked $pair_row
    gate_bar $switch 8 0.13 $pair_row
    gate_bar $stacked 8 0.13 $pair_row
    rect m2 [expr {min($switch, $sign * ($lane_pdb + 0.2))}] [expr {$pair_row + 2.48}] [expr {max($switch, $sign * ($lane_pdb + 0.2))}] [expr {$pair_row + 2.77}]
    stripe_vias $switch 8 0.13 {1 3 5 7} [expr {$pair_row - 0.615}] [expr {$pair_row + 0.615}]
    stripe_vias $switch 8 0.13 {0 2 4 6 8} [expr {$pair_row - 2.28}] [expr {$pair_row - 1.05}]
    stripe_vias $stacked 8 0.13 {1 3 5 7} [expr {$pair_row - 2.28}] [expr {$pair_row - 1.05}]
    rect m2 [expr {min($switch - $sign * 2.17, $stacked + $sign * 1.66)}] [expr {$pair_row - 2.33}] \
        [expr {max($switch - $sign * 2.17, $stacked + $sign * 1.66)}] [expr {$pair_row - 1.0}]
    strap [expr {$stacked - 2.17}] [expr {$stacked + 2.17}] [band top $pair_row]
    strap_vias $stacked 8 0.13 {0 2 4 6 8} [band top $pair_row]
    via_block 2 $stacked [band_middle top $pair_row]
    rect m3 [expr {$stacked - 0.4}] [expr {[band_middle top $tail_row] - 0.36}] [expr {$stacked + 0.4}] [expr {[band_middle top $pair_row] + 0.36}]
    via_block 2 $stacked [band_middle top $tail_row]
    via 2 [expr {$sign * $lane_pdb}] [expr {$pair_row + 2.625}] 0.2 0.145
    via 3 [expr {$sign * $lane_pdb}] [expr {$pair_row + 2.625}]
}

# pdb and tail_stack across the axis
rect m4 [expr {-$lane_pdb}] [expr {$pair_row + 2.425}] $lane_pdb [expr {$pair_row + 2.825}]
foreach sign {-1 1} {
    via_block 2 [expr {$sign * 13.0}] [expr {$pair_row - 1.665}]
    via_block 3 [expr {$sign * 13.0}] [expr {$pair_row - 1.665}]
}
rect m4 -13.36 [expr {$pair_row - 2.025}] 13.36 [expr {$pair_row - 1.305}]

# tail source M5 in two parts, 16 and 17 fingers
place tail_16 -9.2 $tail_row
place tail_17 9.64 $tail_row
strap [expr {-$stack_x - 0.42}] [expr {$stack_x + 0.42}] [band top $tail_row]
strap_vias -9.2 16 0.5 [indices 1 15] [band top $tail_row]
strap_vias 9.64 17 0.5 [indices 1 17] [band top $tail_row]
to_rail -9.2 16 0.5 [indices 0 16] [expr {$tail_row - 2.45}] [expr {$tail_row - 3.3}]
to_rail 9.64 17 0.5 [indices 0 16] [expr {$tail_row - 2.45}] [expr {$tail_row - 3.3}]
rect m2 -21.0 [expr {$tail_row + 2.48}] 21.0 [expr {$tail_row + 2.77}]
foreach sign {-1 1} {
    via 2 [expr {$sign * $lane_vbn}] [expr {$tail_row + 2.625}] 0.2 0.145
    rect m3 [expr {$sign * $lane_vbn - 0.2}] [expr {$sink_row + 2.625}] [expr {$sign * $lane_vbn + 0.2}] [expr {$tail_row + 2.625}]
}

# output sinks M13 and M17, M14 and M18 mirrored
foreach sign {-1 1} {
    set cascode_x [expr {$sign * $sink_cascode_x}]
    set sink_x [expr {$sign * $side}]
    place sink_cascode $cascode_x $sink_cascode_row
    place sink $sink_x $sink_row
    gate_bar $cascode_x 20 0.13 $sink_cascode_row
    gate_bar $sink_x 42 0.5 $sink_row
    strap [expr {$cascode_x - 5.23}] [expr {$cascode_x + 5.23}] [band top $sink_cascode_row]
    strap [expr {$cascode_x - 5.23}] [expr {$cascode_x + 5.23}] [band bottom $sink_cascode_row]
    strap_vias $cascode_x 20 0.13 [indices 1 19] [band top $sink_cascode_row]
    strap_vias $cascode_x 20 0.13 [indices 0 20] [band bottom $sink_cascode_row]
    strap [expr {$sink_x - 18.61}] [expr {$sink_x + 18.61}] [band top $sink_row]
    strap_vias $sink_x 42 0.5 [indices 1 41] [band top $sink_row]
    to_rail $sink_x 42 0.5 [indices 0 42] [expr {$sink_row - 2.45}] [expr {$sink_row - 3.3}]

    # sink_p and sink_n between the rows
    foreach x [list [expr {$sign * 60.0}] [expr {$sign * 68.0}]] {
        via_block 2 $x [band_middle bottom $sink_cascode_row]
        rect m3 [expr {$x - 0.4}] [expr {[band_middle top $sink_row] - 0.36}] [expr {$x + 0.4}] [expr {[band_middle bottom $sink_cascode_row] + 0.36}]
        via_block 2 $x [band_middle top $sink_row]
    }

    # gates: sink_casc from the bus, vbn from its lane
    via 2 [expr {$sign * 59.2}] [expr {$sink_cascode_row + 2.625}] 0.2 0.145
    rect m3 [expr {$sign * 59.2 - 0.2}] [expr {$sink_casc_bus - 0.2}] [expr {$sign * 59.2 + 0.2}] [expr {$sink_cascode_row + 2.625}]
    via 3 [expr {$sign * 59.2}] $sink_casc_bus
    rect m2 [expr {min($sink_x, $sign * ($lane_vbn - 0.2))}] [expr {$sink_row + 2.48}] [expr {max($sink_x, $sign * ($lane_vbn - 0.2))}] [expr {$sink_row + 2.77}]
    via 2 [expr {$sign * $lane_vbn}] [expr {$sink_row + 2.625}] 0.2 0.145

    # output straps from both output rows and the sink cascode down to the Miller plate
    foreach x [list [expr {$sign * 66.5}] [expr {$sign * 62.0}]] {
        foreach y $load_rows {
            band_via 2 $x [band top $y]
        }
        via_block 2 $x [band_middle top $sink_cascode_row]
        rect m3 [expr {$x - 0.4}] -32.66 [expr {$x + 0.4}] [expr {$upper_row + 2.22}]
        via_block 3 $x -32.3
        via_block 4 $x -32.3
    }
}

# sink_casc bus
rect m4 -59.4 [expr {$sink_casc_bus - 0.2}] 59.4 [expr {$sink_casc_bus + 0.2}]

# lanes: first stage, pdb
foreach sign {-1 1} {
    rect m3 [expr {$sign * $lane_first - 0.4}] [expr {[band_middle top [lindex $cascode_rows 3]] - 0.36}] [expr {$sign * $lane_first + 0.4}] [expr {$upper_row + 2.77}]
}
rect m3 [expr {$lane_pdb - 0.2}] [expr {$pair_row + 2.625}] [expr {$lane_pdb + 0.2}] [expr {$lower_row + 1.27}]
rect m3 [expr {-$lane_pdb - 0.2}] [expr {$bias_row + 0.48}] [expr {-$lane_pdb + 0.2}] [expr {$lower_row + 1.27}]

# Miller capacitors C1/C2
foreach sign {-1 1} {
    place miller [expr {$sign * $side}] $capacitor_y
}

# nulling resistors R1/R2 (Rz), from the cascode band of first_p or first_n to the plate of C1 or C2
foreach sign {-1 1} {
    set x [expr {$sign * $nulling_x}]
    set y $nulling_y
    place nulling $x $y 90

    # a second via1 array beyond each head of the kit's single row
    foreach end {-1 1} {
        set head [expr {$x + $end * 1.175}]
        set outer [expr {$x + $end * 2.35}]
        rect m1 [expr {min($head, $outer)}] [expr {$y - 0.93}] [expr {max($head, $outer)}] [expr {$y + 0.93}]
        rect m2 [expr {min($head, $outer)}] [expr {$y - 0.93}] [expr {max($head, $outer)}] [expr {$y + 0.93}]
        rect via1 [expr {min($x + $end * 1.65, $x + $end * 2.27)}] [expr {$y - 0.8}] [expr {max($x + $end * 1.65, $x + $end * 2.27)}] [expr {$y + 0.8}]
    }
    rect m2 [expr {min($sign * 19.5, $x - $sign * 2.35)}] [expr {$y - 0.36}] [expr {max($sign * 19.5, $x - $sign * 2.35)}] [expr {$y + 0.36}]

    # zero_p or zero_n up to TopMetal1 and into the plate
    set plate [expr {$x + $sign * 3.7}]
    rect m2 [expr {min($x + $sign * 2.35, $plate)}] [expr {$y - 0.93}] [expr {max($x + $sign * 2.35, $plate)}] [expr {$y + 0.93}]
    foreach level {2 3 4} { via_block $level $plate $y }
    rect m5 [expr {$plate - 0.75}] [expr {$y - 0.75}] [expr {$plate + 0.75}] [expr {$y + 0.75}]
    rect via5 [expr {$plate - 0.75}] [expr {$y - 0.75}] [expr {$plate + 0.75}] [expr {$y + 0.75}]
    rect m6 [expr {$plate - 1.05}] -32.5 [expr {$plate + 1.05}] [expr {$y + 1.05}]
}

# sink bias M22 to M24 and R10
place small_switch -10.0 $bias_row
place sink_diode 10.0 $bias_row
place small_switch 14.0 $bias_row
place drop 0 -66.0 90
rect m1 -9.875 [expr {$bias_row - 3.3}] -9.615 [expr {$bias_row - 0.45}]
rect m1 14.125 [expr {$bias_row - 3.3}] 14.385 [expr {$bias_row - 0.45}]
rect m2 -22.3 [expr {$bias_row + 0.48}] -9.745 [expr {$bias_row + 0.77}]
via 2 [expr {-$lane_pdb}] [expr {$bias_row + 0.625}] 0.2 0.145
rect via1 -10.355 [expr {$bias_row - 0.4}] -10.155 [expr {$bias_row + 0.2}]
rect m2 -10.44 -66.185 -10.07 [expr {$bias_row + 0.25}]
rect m2 -16.925 -66.185 -10.07 -65.815
rect via1 9.645 [expr {$bias_row - 1.4}] 9.845 [expr {$bias_row - 0.35}]
rect m2 9.56 -66.185 9.93 [expr {$bias_row - 0.3}]
rect m2 9.56 -66.185 16.925 -65.815
rect via1 10.155 [expr {$bias_row + 0.3}] 10.355 [expr {$bias_row + 1.2}]
rect m2 10.0 [expr {$bias_row + 0.25}] 10.405 [expr {$bias_row + 1.77}]
via_block 2 10.36 [expr {$bias_row + 1.0}]
rect via1 13.645 [expr {$bias_row - 0.4}] 13.845 [expr {$bias_row + 0.2}]
rect m2 13.595 [expr {$bias_row - 0.45}] 13.895 [expr {$bias_row + 0.25}]
via 2 13.745 [expr {$bias_row - 0.1}] 0.15 0.2
rect m3 13.545 [expr {$bias_row - 0.3}] 13.945 [expr {$bias_row + 1.2}]
rect m3 10.0 [expr {$bias_row + 0.8}] [expr {$lane_sink + 0.2}] [expr {$bias_row + 1.2}]
rect m3 [expr {$lane_sink - 0.2}] [expr {$bias_row + 0.8}] [expr {$lane_sink + 0.2}] [expr {$sink_casc_bus + 0.2}]
via_block 3 $lane_sink $sink_casc_bus
rect m2 13.745 [expr {$bias_row + 0.48}] [expr {$lane_pd + 0.2}] [expr {$bias_row + 0.77}]
via 2 $lane_pd [expr {$bias_row + 0.625}] 0.2 0.145
rect m3 [expr {$lane_pd - 0.2}] [expr {$bias_row + 0.625}] [expr {$lane_pd + 0.2}] [expr {$lower_row + 2.625}]

# divider R3 to R9, from divider_top (right of R3) to vss (left of R9)
foreach index [indices 0 6 1] {
    place divider 0 [expr {-68.0 - 2 * $index}] 90
}
rect m2 16.055 -68.185 [expr {$lane_divider + 0.2}] -67.815
via_block 2 $lane_divider -68.0
foreach index [indices 0 5 1] {
    set x [expr {$index % 2 ? 16.24 : -16.24}]
    set y [expr {-68.0 - 2 * $index}]
    rect m2 [expr {$x - 0.185}] [expr {$y - 2.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
}
rect m1 -18.4 -80.23 -16.2 -79.77
rect m2 -16.425 -80.185 -16.055 -79.6

# casc from the cascode gates to the R4/R5 junction
rect m3 -0.2 -63.1 0.2 [expr {[lindex $cascode_rows 0] + 2.77}]
rect m3 -0.2 -63.1 16.44 -62.7
rect m3 16.04 -71.2 16.44 -62.7
via 2 16.24 -71.0 0.15 0.2

# ports
label_port vdd m6 0 $switch_row
label_port vss m5 0 $vss_rail
label_port vip m3 [expr {-$pin_riser}] [expr {$pair_row + 3.2}]
label_port vin m3 $pin_riser [expr {$pair_row + 3.2}]
label_port vop m3 -66.5 -10.0
label_port von m3 66.5 -10.0
label_port vbn m3 [expr {-$lane_vbn}] -35.0
label_port vbp m2 40.0 [expr {$lower_row + 2.625}]
label_port vcmfb m2 0 [expr {$upper_row + 2.625}]
label_port pd m2 30.0 [expr {$lower_row + 2.625}]
label_port pdb m3 [expr {-$lane_pdb}] -35.0

select top cell
expand
gds write build/layout/babad_ota.gds
quit -noprompt
