# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/babad_ota.tcl
# writes build/layout/babad_ota.gds; the rppd bodies still need EXTBlock (layout/extblock.py)

file mkdir build/layout

# drawing helpers
proc um {value} { format %.3f [expr {round($value * 200) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0]um [um $y0]um [um $x1]um [um $y1]um
    paint $layer
}

# a single cut from metal n to n+1, with pads of half size hx by hy
proc via {level x y {hx 0.2} {hy 0.2}} {
    rect m$level [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect m[expr {$level + 1}] [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc label_port {name layer x y} {
    box values [um $x]um [um $y]um [um $x]um [um $y]um
    label $name c $layer
    select area label
    port make
    select clear
}

# finger geometry of the kit's MOS generator, centred on the cell origin
proc stripe {x nf l k} { expr {$x + ($k - $nf / 2.0) * ($l + 0.38)} }

proc indices {from to {step 2}} {
    set list {}
    for {set k $from} {$k <= $to} {incr k $step} { lappend list $k }
    return $list
}

# via1 columns on the chosen source/drain stripes
proc stripe_vias {x nf l ks y0 y1} {
    foreach k $ks {
        set s [stripe $x $nf $l $k]
        rect via1 [expr {$s - 0.1}] $y0 [expr {$s + 0.1}] $y1
    }
}

# metal1 from the chosen stripes down into the tie rail of the row
proc to_rail {x nf l ks ytop yrail} {
    foreach k $ks {
        set s [stripe $x $nf $l $k]
        rect m1 [expr {$s - 0.13}] $yrail [expr {$s + 0.13}] $ytop
    }
}

# strap bands of a 5 um row with its gate bar on top: strap y0 y1, vias y0 y1
proc band {name y} {
    switch $name {
        top    { list $y [expr {$y + 2.22}] [expr {$y + 0.05}] [expr {$y + 2.17}] }
        bottom { list [expr {$y - 2.47}] [expr {$y - 0.4}] [expr {$y - 2.42}] [expr {$y - 0.45}] }
    }
}

# the generator's gate bar has notches between its via pads: fill it over its whole span
proc gate_bar {x nf l y} {
    rect m2 [stripe $x $nf $l 0] [expr {$y + 2.48}] [stripe $x $nf $l $nf] [expr {$y + 2.77}]
}

proc strap {x0 x1 bandlist} { rect m2 $x0 [lindex $bandlist 0] $x1 [lindex $bandlist 1] }

proc strap_vias {x nf l ks bandlist} { stripe_vias $x $nf $l $ks [lindex $bandlist 2] [lindex $bandlist 3] }

# tie rail 1 um high centred on y (kind p: substrate, n: well)
proc tie {kind x0 x1 y} {
    rect ${kind}sd $x0 [expr {$y - 0.5}] $x1 [expr {$y + 0.5}]
    rect m1 $x0 [expr {$y - 0.5}] $x1 [expr {$y + 0.5}]
    rect ${kind}sc [expr {$x0 + 0.15}] [expr {$y - 0.35}] [expr {$x1 - 0.15}] [expr {$y + 0.35}]
}

# device cells
proc device {cell type params} {
    cellname create $cell
    load $cell
    set fixed {guard 0 doports 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 100}
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] $fixed $params]
}

proc place {cell x y {orient {}}} {
    load babad_ota
    getcell $cell {*}$orient child 0 0 parent [um $x]um [um $y]um
}

device load sg13_lv_pmos {w 5 l 1 nf 24}
device output sg13_lv_pmos {w 5 l 0.3 nf 60}
device reset sg13_lv_pmos {w 2 l 0.13 nf 1}
device bias_switch sg13_lv_pmos {w 5 l 0.13 nf 2}
device bias_source sg13_lv_pmos {w 5 l 0.5 nf 4}
device divider_switch sg13_lv_pmos {w 1 l 0.13 nf 1}
device cascode sg13_lv_nmos {w 5 l 1 nf 12}
device pair sg13_lv_nmos {w 5 l 0.15 nf 34 botc 1 conn_gates 0 viagate 0}
device tail_switch sg13_lv_nmos {w 5 l 0.13 nf 8}
device tail_16 sg13_lv_nmos {w 5 l 0.5 nf 16}
device tail_17 sg13_lv_nmos {w 5 l 0.5 nf 17}
device sink_cascode sg13_lv_nmos {w 5 l 0.13 nf 20}
device sink_switch sg13_lv_nmos {w 5 l 0.13 nf 12}
device sink sg13_lv_nmos {w 5 l 0.5 nf 42}
device sink_diode sg13_lv_nmos {w 3 l 0.13 nf 1}
device small_switch sg13_lv_nmos {w 1 l 0.13 nf 1}
device nulling rppd {w 2 l 1.6 bar 0}
device divider rppd {w 0.5 l 32 bar 0}
device drop rppd {w 0.5 l 29 bar 0}
device miller cap_cmim {w 45 l 45}

cellname create babad_ota
load babad_ota

# floorplan: rows from the top, side columns mirrored about x = 0
set yP1 0.0
set yP2 -7.5
set yN {-15.5 -23.0 -30.5 -38.0}
set yE -45.5
set yF -53.0
set yG -60.5
set side 50.0
set ycap -54.1
set lane_first 19.5
set lane_vbn 20.8
set lane_pdb 22.1
set lane_sink 23.4
set lane_divider 24.7
set lane_pd 26.0

# supply rails and well
rect nwell -72 -12.1 72 3.2
tie n -71.5 71.5 [expr {$yP1 - 3.7}]
tie n -71.5 71.5 [expr {$yP2 - 3.7}]
tie p -71.5 71.5 [expr {[lindex $yN 0] - 3.7}]
tie p -71.5 71.5 [expr {[lindex $yN 1] - 3.7}]
foreach y [list [lindex $yN 2] [lindex $yN 3] $yE $yF $yG] {
    tie p -18.8 18.8 [expr {$y - 3.7}]
}
foreach sign {-1 1} {
    rect m1 [expr {$sign * 17.0}] -11.7 [expr {$sign * 17.8}] -3.2
    rect m1 [expr {$sign * 18.0}] -80.5 [expr {$sign * 18.8}] -18.7
}

# first-stage loads M7/M8, ABBA in the upper row and BAAB in the lower one
foreach y [list $yP1 $yP2] order {{0 3} {1 2}} {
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
    strap -19.75 16.69 [band top $y]
    strap -16.69 19.75 [band bottom $y]
    strap_vias 0 24 1 $first_p [band top $y]
    strap_vias 0 24 1 $first_n [band bottom $y]
    to_rail 0 24 1 [indices 0 24] [expr {$y - 2.45}] [expr {$y - 3.3}]
    via 2 [expr {-$lane_first}] [expr {$y + 1.11}]
    via 2 $lane_first [expr {$y - 1.435}]
}
foreach sign {-1 1} {
    rect m3 [expr {$sign * 10.0 - 0.2}] [expr {$yP2 + 2.48}] [expr {$sign * 10.0 + 0.2}] [expr {$yP1 + 2.77}]
    via 2 [expr {$sign * 10.0}] [expr {$yP1 + 2.625}] 0.2 0.145
    via 2 [expr {$sign * 10.0}] [expr {$yP2 + 2.625}] 0.2 0.145
}

# power-down pull-ups M9/M10 beside the loads
foreach sign {-1 1} {
    set x [expr {$sign * 30.0}]
    place reset $x $yP2
    set drain [expr {$x - $sign * 0.255}]
    set source [expr {$x + $sign * 0.255}]
    rect m1 [expr {$source - 0.13}] [expr {$yP2 - 3.3}] [expr {$source + 0.13}] [expr {$yP2 - 0.95}]
    rect via1 [expr {$drain - 0.1}] [expr {$yP2 - 0.95}] [expr {$drain + 0.1}] [expr {$yP2 - 0.05}]
    rect m2 [expr {min($drain, $sign * 19.25)}] [expr {$yP2 - 1.0}] [expr {max($drain, $sign * 19.25)}] $yP2
    rect m2 [expr {min($x, $sign * ($lane_pdb - 0.2))}] [expr {$yP2 + 0.98}] [expr {max($x, $sign * ($lane_pdb - 0.2))}] [expr {$yP2 + 1.27}]
    via 2 [expr {$sign * $lane_pdb}] [expr {$yP2 + 1.125}] 0.2 0.145
}

# second stage M11/M12
foreach sign {-1 1} {
    set x [expr {$sign * $side}]
    place output $x $yP1
    gate_bar $x 60 0.3 $yP1
    strap [expr {$x - 20.53}] [expr {$x + 20.53}] [band top $yP1]
    strap_vias $x 60 0.3 [indices 1 59] [band top $yP1]
    to_rail $x 60 0.3 [indices 0 60] [expr {$yP1 - 2.45}] [expr {$yP1 - 3.3}]
    rect m2 [expr {min($x, $sign * ($lane_first - 0.2))}] [expr {$yP1 + 2.48}] [expr {max($x, $sign * ($lane_first - 0.2))}] [expr {$yP1 + 2.77}]
    via 2 [expr {$sign * $lane_first}] [expr {$yP1 + 2.625}] 0.2 0.145
}

# sink bias M19 to M21, right of the loads; divider_top runs down lane_divider
place divider_switch 33.0 $yP2
place bias_switch 36.0 $yP2
place bias_source 40.0 $yP2
gate_bar 36.0 2 0.13 $yP2
gate_bar 40.0 4 0.5 $yP2
rect m1 32.615 [expr {$yP2 - 3.3}] 32.875 [expr {$yP2 - 0.45}]
to_rail 36.0 2 0.13 {0 2} [expr {$yP2 - 2.45}] [expr {$yP2 - 3.3}]
strap 35.87 41.89 [band top $yP2]
strap_vias 36.0 2 0.13 {1} [band top $yP2]
strap_vias 40.0 4 0.5 {0 2 4} [band top $yP2]
strap 38.99 41.01 [band bottom $yP2]
strap_vias 40.0 4 0.5 {1 3} [band bottom $yP2]
via 2 40.0 [expr {$yP2 - 1.435}]
rect m3 39.8 -11.7 40.2 [expr {$yP2 - 1.435}]
via 3 40.0 -11.5
rect m2 [expr {$lane_pd - 0.2}] [expr {$yP2 + 2.48}] 35.49 [expr {$yP2 + 2.77}]
via 2 $lane_pd [expr {$yP2 + 2.625}] 0.2 0.145
rect m2 32.7 [expr {$yP2 + 0.48}] 33.3 [expr {$yP2 + 0.77}]
via 2 33.0 [expr {$yP2 + 0.625}] 0.2 0.145
rect m3 32.8 [expr {$yP2 + 0.625}] 33.2 [expr {$yP2 + 2.625}]
via 2 33.0 [expr {$yP2 + 2.625}] 0.2 0.145
rect via1 33.155 [expr {$yP2 - 0.4}] 33.355 [expr {$yP2 + 0.2}]
rect m2 33.105 [expr {$yP2 - 0.45}] 33.405 [expr {$yP2 + 0.25}]
via 2 33.255 [expr {$yP2 - 0.2}] 0.15 0.2
rect m3 33.055 -12.7 33.455 [expr {$yP2 - 0.2}]
via 3 33.255 -12.5
rect m4 $lane_divider -12.7 33.455 -12.3
via 3 $lane_divider -12.5
rect m3 [expr {$lane_divider - 0.2}] -68.2 [expr {$lane_divider + 0.2}] -12.5

# cascodes M3/M4 in four rows on the axis, M3 left and M4 right
foreach y $yN {
    foreach sign {-1 1} {
        set x [expr {$sign * 9.2}]
        place cascode $x $y
        gate_bar $x 12 1 $y
        strap [expr {min($x - 8.41, $sign * 19.75)}] [expr {max($x + 8.41, $sign * 19.75)}] [band top $y]
        strap [expr {$x - 8.41}] [expr {$x + 8.41}] [band bottom $y]
        strap_vias $x 12 1 [indices 1 11] [band top $y]
        strap_vias $x 12 1 [indices 0 12] [band bottom $y]
        via 2 [expr {$sign * $lane_first}] [expr {$y + 1.11}]
        rect via2 [expr {$sign * 4.0 - 0.1}] [expr {$y - 2.32}] [expr {$sign * 4.0 + 0.1}] [expr {$y - 0.55}]
    }
    rect m2 -0.92 [expr {$y + 2.48}] 0.92 [expr {$y + 2.77}]
    via 2 0 [expr {$y + 2.625}] 0.2 0.145
}

# input pair M1/M2: ABBA units of two fingers between a dummy at each end
set yPair $yE
place pair 0 $yPair
rect m2 -9.14 [expr {$yPair + 1.0}] 9.14 [expr {$yPair + 2.33}]
rect m2 -14.67 [expr {$yPair - 0.665}] 14.67 [expr {$yPair + 0.665}]
rect m2 -9.14 [expr {$yPair - 2.33}] 9.14 [expr {$yPair - 1.0}]
set drain_a {}
set drain_b {}
set gate_a {}
set gate_b {}
foreach unit [indices 0 15 1] {
    if {[lsearch {0 3} [expr {$unit % 4}]] >= 0} {
        lappend drain_a [expr {2 * $unit + 2}]
        lappend gate_a [expr {2 * $unit + 1}] [expr {2 * $unit + 2}]
    } else {
        lappend drain_b [expr {2 * $unit + 2}]
        lappend gate_b [expr {2 * $unit + 1}] [expr {2 * $unit + 2}]
    }
}
stripe_vias 0 34 0.15 $drain_a [expr {$yPair + 1.05}] [expr {$yPair + 2.28}]
stripe_vias 0 34 0.15 $drain_b [expr {$yPair - 2.28}] [expr {$yPair - 1.05}]
stripe_vias 0 34 0.15 [concat 0 [indices 1 33] 34] [expr {$yPair - 0.615}] [expr {$yPair + 0.615}]
foreach x {-4.0 4.0} y0 {1.0 -2.33} y1 {2.33 -1.0} {
    rect via2 [expr {$x - 0.1}] [expr {$yPair + $y0 + 0.05}] [expr {$x + 0.1}] [expr {$yPair + $y1 - 0.05}]
    rect m3 [expr {$x - 0.3}] [expr {$yPair + $y0}] [expr {$x + 0.3}] [expr {[lindex $yN 0] - 0.4}]
}

# dummies: gate to the outer stripe, which the tail strap holds
foreach side_sign {-1 1} {
    set outer [expr {$side_sign * 9.01}]
    rect m1 [expr {min($outer + $side_sign * 0.13, $outer - $side_sign * 0.2)}] [expr {$yPair + 2.3}] \
        [expr {max($outer + $side_sign * 0.13, $outer - $side_sign * 0.2)}] [expr {$yPair + 2.8}]
}

# gate pads of the pair, grown outwards to the minimum metal1 area
foreach finger [indices 0 33 1] {
    set x [expr {($finger - 16.5) * 0.53}]
    rect m1 [expr {$x - 0.145}] [expr {$yPair + 2.61}] [expr {$x + 0.145}] [expr {$yPair + 2.93}]
    rect m1 [expr {$x - 0.145}] [expr {$yPair - 2.93}] [expr {$x + 0.145}] [expr {$yPair - 2.61}]
}
# a via on each gate pad of one input
proc gate_vias {fingers y} {
    foreach finger $fingers {
        set x [expr {($finger - 16.5) * 0.53}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}
gate_vias $gate_a [expr {$yPair + 2.72}]
gate_vias $gate_b [expr {$yPair - 2.72}]

# vin gate strap
rect m2 -8.4 [expr {$yPair - 2.84}] 8.4 [expr {$yPair - 2.6}]

# vip gate strap
rect m2 -8.4 [expr {$yPair + 2.6}] 8.4 [expr {$yPair + 2.84}]

# input pins on metal3
foreach x {-2.0 2.0} sign {1 -1} {
    via 2 $x [expr {$yPair + $sign * 2.72}] 0.2 0.12
    rect m3 [expr {$x - 0.2}] [expr {$yPair + min($sign * 2.52, $sign * 3.5)}] [expr {$x + 0.2}] [expr {$yPair + max($sign * 2.52, $sign * 3.5)}]
}

# tail switch M6, one half beside each side of the pair
foreach sign {-1 1} {
    set x [expr {$sign * 12.5}]
    place tail_switch $x $yPair
    gate_bar $x 8 0.13 $yPair
    strap_vias $x 8 0.13 {1 3 5 7} [list 0 0 [expr {$yPair - 0.615}] [expr {$yPair + 0.615}]]
    rect m2 [expr {$x - 2.17}] [expr {$yPair - 2.33}] [expr {$x + 2.17}] [expr {$yPair - 1.0}]
    stripe_vias $x 8 0.13 {0 2 4 6 8} [expr {$yPair - 2.28}] [expr {$yPair - 1.05}]
    rect via2 [expr {$x - 0.1}] [expr {$yPair - 2.28}] [expr {$x + 0.1}] [expr {$yPair - 1.05}]
    rect m3 [expr {$x - 0.3}] [expr {$yF + 0.0}] [expr {$x + 0.3}] [expr {$yPair - 1.0}]
    rect m2 [expr {min($x, $sign * ($lane_pdb + 0.2))}] [expr {$yPair + 2.48}] [expr {max($x, $sign * ($lane_pdb + 0.2))}] [expr {$yPair + 2.77}]
    via 2 [expr {$sign * $lane_pdb}] [expr {$yPair + 2.625}] 0.2 0.145
    via 3 [expr {$sign * $lane_pdb}] [expr {$yPair + 2.625}]
}

# pdb across the axis
rect m4 [expr {-$lane_pdb}] [expr {$yPair + 2.425}] $lane_pdb [expr {$yPair + 2.825}]

# tail source M5 in two parts, 16 and 17 fingers
place tail_16 -9.2 $yF
place tail_17 9.64 $yF
strap -16.37 17.25 [band top $yF]
strap_vias -9.2 16 0.5 [indices 1 15] [band top $yF]
strap_vias 9.64 17 0.5 [indices 1 17] [band top $yF]
to_rail -9.2 16 0.5 [indices 0 16] [expr {$yF - 2.45}] [expr {$yF - 3.3}]
to_rail 9.64 17 0.5 [indices 0 16] [expr {$yF - 2.45}] [expr {$yF - 3.3}]
rect m2 -21.0 [expr {$yF + 2.48}] 21.0 [expr {$yF + 2.77}]
foreach sign {-1 1} {
    rect via2 [expr {$sign * 12.5 - 0.1}] [expr {$yF + 0.05}] [expr {$sign * 12.5 + 0.1}] [expr {$yF + 2.17}]
    via 2 [expr {$sign * $lane_vbn}] [expr {$yF + 2.625}] 0.2 0.145
    rect m3 [expr {$sign * $lane_vbn - 0.2}] [expr {[lindex $yN 1] + 2.625}] [expr {$sign * $lane_vbn + 0.2}] [expr {$yF + 2.625}]
}

# output sinks M13/M15 and M17, M14/M16 and M18 mirrored
set yCascode [lindex $yN 0]
set ySink [lindex $yN 1]
foreach sign {-1 1} {
    set x13 [expr {$sign * 64.0}]
    set x15 [expr {$sign * 54.0}]
    set x17 [expr {$sign * $side}]
    place sink_cascode $x13 $yCascode
    place sink_switch $x15 $yCascode
    place sink $x17 $ySink
    gate_bar $x13 20 0.13 $yCascode
    gate_bar $x15 12 0.13 $yCascode
    gate_bar $x17 42 0.5 $ySink
    strap [expr {$x13 - 5.23}] [expr {$x13 + 5.23}] [band top $yCascode]
    strap [expr {$x15 - 3.19}] [expr {$x15 + 3.19}] [band top $yCascode]
    strap [expr {min($x13 - 5.23, $x15 - 3.19)}] [expr {max($x13 + 5.23, $x15 + 3.19)}] [band bottom $yCascode]
    strap_vias $x13 20 0.13 [indices 1 19] [band top $yCascode]
    strap_vias $x13 20 0.13 [indices 0 20] [band bottom $yCascode]
    strap_vias $x15 12 0.13 [indices 0 12] [band top $yCascode]
    strap_vias $x15 12 0.13 [indices 1 11] [band bottom $yCascode]
    strap [expr {$x17 - 18.61}] [expr {$x17 + 18.61}] [band top $ySink]
    strap_vias $x17 42 0.5 [indices 1 41] [band top $ySink]
    to_rail $x17 42 0.5 [indices 0 42] [expr {$ySink - 2.45}] [expr {$ySink - 3.3}]

    # sink_p between the rows
    rect via2 [expr {$x15 - 0.1}] [expr {$yCascode + 0.05}] [expr {$x15 + 0.1}] [expr {$yCascode + 2.17}]
    rect via2 [expr {$x15 - 0.1}] [expr {$ySink + 0.05}] [expr {$x15 + 0.1}] [expr {$ySink + 2.17}]
    rect m3 [expr {$x15 - 0.3}] $ySink [expr {$x15 + 0.3}] [expr {$yCascode + 2.22}]

    # gates: sink_casc from the bus, pdb and vbn from their lanes
    via 2 [expr {$sign * 59.2}] [expr {$yCascode + 2.625}] 0.2 0.145
    rect m3 [expr {$sign * 59.2 - 0.2}] [expr {$yCascode + 2.625}] [expr {$sign * 59.2 + 0.2}] -11.5
    via 3 [expr {$sign * 59.2}] -11.5
    rect m2 [expr {min($x15, $sign * ($lane_pdb - 0.2))}] [expr {$yCascode + 2.48}] [expr {max($x15, $sign * ($lane_pdb - 0.2))}] [expr {$yCascode + 2.77}]
    via 2 [expr {$sign * $lane_pdb}] [expr {$yCascode + 2.625}] 0.2 0.145
    rect m2 [expr {min($x17, $sign * ($lane_vbn - 0.2))}] [expr {$ySink + 2.48}] [expr {max($x17, $sign * ($lane_vbn - 0.2))}] [expr {$ySink + 2.77}]
    via 2 [expr {$sign * $lane_vbn}] [expr {$ySink + 2.625}] 0.2 0.145

    # output straps down to the Miller plate
    foreach x [list [expr {$sign * 66.5}] [expr {$sign * 62.0}]] {
        rect via2 [expr {$x - 0.1}] [expr {$yP1 + 0.05}] [expr {$x + 0.1}] [expr {$yP1 + 2.17}]
        rect via2 [expr {$x - 0.1}] [expr {$yCascode + 0.05}] [expr {$x + 0.1}] [expr {$yCascode + 2.17}]
        rect m3 [expr {$x - 0.3}] -32.6 [expr {$x + 0.3}] [expr {$yP1 + 2.22}]
        via 3 $x -32.3
        via 4 $x -32.3
    }
}

# sink_casc bus
rect m4 -59.4 -11.7 59.4 -11.3

# lanes: first stage, pdb
foreach sign {-1 1} {
    rect m3 [expr {$sign * $lane_first - 0.2}] [expr {[lindex $yN 3] + 0.91}] [expr {$sign * $lane_first + 0.2}] [expr {$yP1 + 2.77}]
}
rect m3 [expr {$lane_pdb - 0.2}] [expr {$yPair + 2.625}] [expr {$lane_pdb + 0.2}] [expr {$yP2 + 1.27}]
rect m3 [expr {-$lane_pdb - 0.2}] [expr {$yG + 0.48}] [expr {-$lane_pdb + 0.2}] [expr {$yP2 + 1.27}]

# Miller capacitors C1/C2
foreach sign {-1 1} {
    place miller [expr {$sign * $side}] $ycap
}

# nulling resistor R1 (Rz, first_p to zero_p)
place nulling -29.0 -29.4
rect m2 -29.93 -28.545 -19.3 -28.175
via 2 -19.5 -28.36 0.2 0.185
rect m2 -32.7 -30.255 -28.07 -29.885
via 2 -32.5 -30.07 0.2 0.185
via 3 -32.5 -30.07
via 4 -32.5 -30.07
rect m5 -32.81 -30.38 -32.19 -29.76
rect via5 -32.81 -30.38 -32.19 -29.76
rect m6 -33.32 -31.9 -31.68 -29.25

# nulling resistor R2 (Rz, first_n to zero_n)
place nulling 29.0 -29.4
rect m2 19.3 -28.545 29.93 -28.175
via 2 19.5 -28.36 0.2 0.185
rect m2 28.07 -30.255 32.7 -29.885
via 2 32.5 -30.07 0.2 0.185
via 3 32.5 -30.07
via 4 32.5 -30.07
rect m5 32.19 -30.38 32.81 -29.76
rect via5 32.19 -30.38 32.81 -29.76
rect m6 31.68 -31.9 33.32 -29.25

# sink bias M22 to M24 and R10
place small_switch -10.0 $yG
place sink_diode 10.0 $yG
place small_switch 14.0 $yG
place drop 0 -66.0 90
rect m1 -9.875 [expr {$yG - 3.3}] -9.615 [expr {$yG - 0.45}]
rect m1 14.125 [expr {$yG - 3.3}] 14.385 [expr {$yG - 0.45}]
rect m2 -22.3 [expr {$yG + 0.48}] -9.745 [expr {$yG + 0.77}]
via 2 [expr {-$lane_pdb}] [expr {$yG + 0.625}] 0.2 0.145
rect via1 -10.355 [expr {$yG - 0.4}] -10.155 [expr {$yG + 0.2}]
rect m2 -10.44 -66.185 -10.07 [expr {$yG + 0.25}]
rect m2 -14.925 -66.185 -10.07 -65.815
rect via1 9.645 [expr {$yG - 1.4}] 9.845 [expr {$yG - 0.35}]
rect m2 9.56 -66.185 9.93 [expr {$yG - 0.3}]
rect m2 9.56 -66.185 14.925 -65.815
rect via1 10.155 [expr {$yG + 0.3}] 10.355 [expr {$yG + 1.2}]
rect m2 10.0 [expr {$yG + 0.25}] 10.405 [expr {$yG + 1.77}]
via 2 10.2 [expr {$yG + 1.0}] 0.15 0.2
rect via1 13.645 [expr {$yG - 0.4}] 13.845 [expr {$yG + 0.2}]
rect m2 13.595 [expr {$yG - 0.45}] 13.895 [expr {$yG + 0.25}]
via 2 13.745 [expr {$yG - 0.1}] 0.15 0.2
rect m3 13.545 [expr {$yG - 0.3}] 13.945 [expr {$yG + 1.2}]
rect m3 10.0 [expr {$yG + 0.8}] [expr {$lane_sink + 0.2}] [expr {$yG + 1.2}]
rect m3 [expr {$lane_sink - 0.2}] [expr {$yG + 0.8}] [expr {$lane_sink + 0.2}] -11.3
via 3 $lane_sink -11.5
rect m2 13.745 [expr {$yG + 0.48}] [expr {$lane_pd + 0.2}] [expr {$yG + 0.77}]
via 2 $lane_pd [expr {$yG + 0.625}] 0.2 0.145
rect m3 [expr {$lane_pd - 0.2}] [expr {$yG + 0.625}] [expr {$lane_pd + 0.2}] [expr {$yP2 + 2.625}]

# divider R3 to R9, from divider_top (right of R3) to vss (left of R9)
foreach index [indices 0 6 1] {
    place divider 0 [expr {-68.0 - 2 * $index}] 90
}
rect m2 16.055 -68.185 [expr {$lane_divider + 0.2}] -67.815
via 2 $lane_divider -68.0 0.2 0.185
foreach index [indices 0 5 1] {
    set x [expr {$index % 2 ? 16.24 : -16.24}]
    set y [expr {-68.0 - 2 * $index}]
    rect m2 [expr {$x - 0.185}] [expr {$y - 2.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
}
rect m1 -18.4 -80.23 -16.2 -79.77
rect m2 -16.425 -80.185 -16.055 -79.6

# casc from the cascode gates to the R4/R5 junction
rect m3 -0.2 -63.1 0.2 [expr {[lindex $yN 0] + 2.77}]
rect m3 -0.2 -63.1 16.44 -62.7
rect m3 16.04 -71.2 16.44 -62.7
via 2 16.24 -71.0 0.15 0.2

# ports
label_port vdd m1 0 [expr {$yP1 - 3.7}]
label_port vss m1 0 [expr {[lindex $yN 0] - 3.7}]
label_port vip m3 -2.0 [expr {$yPair + 3.2}]
label_port vin m3 2.0 [expr {$yPair - 3.2}]
label_port vop m3 -66.5 -10.0
label_port von m3 66.5 -10.0
label_port vbn m3 [expr {-$lane_vbn}] -35.0
label_port vbp m2 40.0 [expr {$yP2 + 2.625}]
label_port vcmfb m2 0 [expr {$yP1 + 2.625}]
label_port pd m2 30.0 [expr {$yP2 + 2.625}]
label_port pdb m3 [expr {-$lane_pdb}] -35.0

select top cell
expand
gds write build/layout/babad_ota.gds
quit -noprompt
