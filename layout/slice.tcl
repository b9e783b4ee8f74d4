# Comparator slice layout

# Coordinates are in um from the lower left corner of the slice. Every
# generated device is placed with its own origin, the centre of its bounding
# box, at the point given.

set height 56.0
set width 56.7
set output build/layout

# Drawing helpers
proc internal {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Place via1 with its metal1 stretched along y and its metal2 along x
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc kit_via {kind x y size} {
    set half [expr {$size / 2.0}]
    box values [internal [expr {$x - $half}]] [internal [expr {$y - $half}]] \
        [internal [expr {$x + $half}]] [internal [expr {$y + $half}]]
    sky130::${kind}_draw
}

# Stack vias from metal1 up to metal4
proc via_stack {x y top} {
    via1 $x $y
    kit_via via2 $x $y 0.28
    if {$top == "metal4"} {
        kit_via via3 $x $y 0.32
    }
}

proc make {generator parameters} {
    return [magic::gencell_makecell sky130::$generator {*}$parameters]
}

proc place {cell x y {orientation 0}} {
    load slice
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [internal $x] [internal $y]
}

proc device {generator parameters x y {orientation 0}} {
    set cell [make $generator $parameters]
    place $cell $x $y $orientation
    return $cell
}

# Half width and half height of a generated cell, guard ring included
proc half {cell} {
    load $cell
    select top cell
    set bounds [box values]
    load slice
    return [list [expr {[lindex $bounds 2] / 200.0}] [expr {[lindex $bounds 3] / 200.0}]]
}

proc pin {name layer x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $name c $layer
    port make
}

# Finger and diffusion centres of a row drawn with nf fingers
proc pitch {length count} {
    if {$count == 1} {
        return [expr {$length + 0.29}]
    }
    return [expr {max($length, 0.19) + 0.29}]
}

proc fingers {x count length} {
    set centres {}
    for {set k 0} {$k < $count} {incr k} {
        lappend centres [expr {$x + ($k - ($count - 1) / 2.0) * [pitch $length $count]}]
    }
    return $centres
}

proc diffusions {x count length} {
    set centres {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend centres [expr {$x + ($k - $count / 2.0) * [pitch $length $count]}]
    }
    return $centres
}

# Gate contact centre above (+1) or below (-1) a row of width w
proc pad {y w side type} {
    set gap [expr {$type == "pfet" ? 0.32 : 0.275}]
    return [expr {$y + $side * ($w / 2.0 + $gap)}]
}

# Run a metal1 stub from a gate contact to a metal2 track
proc gate_to_track {x pad_y track_y} {
    vwire metal1 $x [expr {min($pad_y, $track_y) - 0.1}] [expr {max($pad_y, $track_y) + 0.1}] 0.26
    via1 $x $track_y
}

# Tie a dummy gate through metal2 to a strap of the same row
proc gate_to_strap {x pad_y side strap_y} {
    set via_y [expr {$pad_y + $side * 0.1}]
    via1 $x $via_y
    vwire metal2 $x [expr {min($via_y, $strap_y)}] [expr {max($via_y, $strap_y)}] 0.26
}

# Put a via on a gate contact and return the height of its metal2
proc gate_via {x pad_y side} {
    set y [expr {$pad_y + $side * 0.1}]
    via1 $x $y
    rect metal1 [expr {$x - 0.155}] [expr {min($pad_y - 0.115, $y - 0.18)}] \
        [expr {$x + 0.155}] [expr {max($pad_y + 0.115, $y + 0.18)}]
    return $y
}

# Join a metal2 lane to a metal3 spine, or a metal1 strip to both
proc spine {x y} {
    kit_via via2 $x $y 0.28
}

proc up {x y} {
    via1 $x $y
    spine $x $y
}

# Guard ring side strip, 0.265 um inside the bounding box
proc ring {x half} {
    return [expr {$x + ($half > 0 ? $half - 0.265 : $half + 0.265)}]
}

load slice
snap internal

# Floorplan: x of the lines that cross the slice
set ladder_x 2.8
set vss_left_x 6.0
set range_b_x 11.95
set range_x 12.65
set vdd_x 18.4
set vinp_x 19.6
set vinn_x 20.3
set nbias_x 21.0
set vss_x 21.9
set refn_x 22.9
set refp_x 23.6

# Shared lines, bottom edge to top edge
foreach {x w} [list $vss_left_x 0.8 $range_b_x 0.4 $range_x 0.4 $vdd_x 1.0 \
                   $vinp_x 0.4 $vinn_x 0.4 $nbias_x 0.4 $vss_x 0.8] {
    vwire metal1 $x 0 $height $w
}
hwire metal2 31.0 $vss_left_x $vss_x
via1 $vss_left_x 31.0
via1 $vss_x 31.0

# Ladder segment, one resistor at each quarter of the height
set ladder_y {14.0 42.0}
foreach y $ladder_y {
    set cell [device sky130_fd_pr__res_high_po_2p85 {l 0.5 viagr 100} $ladder_x $y]
    rect metal1 [expr {[ring $ladder_x [lindex [half $cell] 0]] - 0.1}] [expr {$y - 1.5}] $vss_left_x [expr {$y + 1.5}]
}
vwire metal1 $ladder_x 0 13.0 2.0
vwire metal1 $ladder_x 15.0 41.0 2.0
vwire metal1 $ladder_x 43.0 $height 2.0
hwire metal2 28.0 0 $ladder_x
via1 $ladder_x 28.0

# Range muxes: nfet row WIDE OUT NARROW OUT WIDE, pfet row beside it
set mux_n_x 9.0
set mux_p_x 15.2
set mux_w 5.5
foreach {yc out_x} [list 16.5 $refn_x 41.0 $refp_x] {
    set n_cell [device sky130_fd_pr__nfet_01v8_lvt {w 5.5 l 0.5 nf 4 viagl 100} $mux_n_x $yc]
    set p_cell [device sky130_fd_pr__pfet_01v8_lvt {w 5.5 l 0.35 nf 4 viagr 100} $mux_p_x $yc]
    rect metal1 $vss_left_x [expr {$yc - 1.5}] [expr {[ring $mux_n_x -[lindex [half $n_cell] 0]] + 0.1}] [expr {$yc + 1.5}]
    rect metal1 [expr {[ring $mux_p_x [lindex [half $p_cell] 0]] - 0.1}] [expr {$yc - 1.5}] $vdd_x [expr {$yc + 1.5}]

    set n_gate [fingers $mux_n_x 4 0.5]
    set n_diff [diffusions $mux_n_x 4 0.5]
    set p_gate [fingers $mux_p_x 4 0.35]
    set p_diff [diffusions $mux_p_x 4 0.35]

    # Source and drain straps run across both rows
    set wide_y [expr {$yc + 1.6}]
    set narrow_y [expr {$yc - 1.6}]
    hwire metal2 $wide_y 0 [lindex $p_diff 4]
    hwire metal2 $narrow_y 0 [lindex $p_diff 2]
    hwire metal2 $yc [lindex $n_diff 1] $out_x
    foreach diff [list $n_diff $p_diff] {
        via1 [lindex $diff 0] $wide_y
        via1 [lindex $diff 4] $wide_y
        via1 [lindex $diff 2] $narrow_y
        via1 [lindex $diff 1] $yc
        via1 [lindex $diff 3] $yc
    }
    via1 $out_x $yc

    # Gates: the wide tap conducts while RANGE is low
    set top [expr {$yc + 4.3}]
    set n_bottom [expr {$yc - 4.3}]
    set p_bottom [expr {$yc - 4.9}]
    foreach k {0 3} {
        gate_to_track [lindex $n_gate $k] [pad $yc $mux_w 1 nfet] $top
        gate_to_track [lindex $p_gate $k] [pad $yc $mux_w 1 pfet] $top
    }
    foreach k {1 2} {
        gate_to_track [lindex $n_gate $k] [pad $yc $mux_w -1 nfet] $n_bottom
        gate_to_track [lindex $p_gate $k] [pad $yc $mux_w -1 pfet] $p_bottom
    }

    # Fill out the unused pfet gate contacts, whose metal1 alone is under the minimum area
    foreach {k side} {1 1 2 1 0 -1 3 -1} {
        set y [pad $yc $mux_w $side pfet]
        set far [expr {$y + $side * 0.22}]
        vwire metal1 [lindex $p_gate $k] [expr {min($y, $far) - 0.1}] [expr {max($y, $far) + 0.1}] 0.26
    }
    hwire metal2 $top [lindex $n_gate 0] $range_b_x
    hwire metal2 $top $range_x [lindex $p_gate 3]
    hwire metal2 $n_bottom [lindex $n_gate 1] $range_x
    hwire metal2 $p_bottom $range_b_x [lindex $p_gate 2]
    via1 $range_b_x $top
    via1 $range_x $top
    via1 $range_x $n_bottom
    via1 $range_b_x $p_bottom
}

# Reference capacitors over the muxes, clear of the OUTP line; the bottom
# plate contact on their right side goes down to VSS
set mim_x 12.97
set plate_x 21.7
set bottom_plate_x 23.64
foreach {y out_x tap_y vss_y} [list 11.4 $refn_x 24.0 6.0 44.6 $refp_x 32.6 44.0] {
    device sky130_fd_pr__cap_mim_m3_1 {w 20 l 20} $mim_x $y
    spine $bottom_plate_x $vss_y
    hwire metal2 $vss_y $vss_x $bottom_plate_x
    via1 $vss_x $vss_y
    set plate_edge [expr {$tap_y > $y ? $y + 9.6 : $y - 9.6}]
    vwire metal4 $plate_x [expr {min($plate_edge, $tap_y) - 0.3}] [expr {max($plate_edge, $tap_y) + 0.3}] 0.6
    hwire metal4 $tap_y [expr {$plate_x - 0.3}] [expr {$out_x + 0.3}] 0.6
    via_stack $out_x $tap_y metal4
    rect metal3 [expr {$out_x - 0.3}] [expr {$tap_y - 0.3}] [expr {$out_x + 0.3}] [expr {$tap_y + 0.3}]
}
vwire metal1 $refn_x 16.5 39.4
vwire metal1 $refp_x 32.4 41.0

# Preamplifier, tails left of the input row so that TAIL1 and TAIL2 run straight
set pre_y 46.0
set tail_x 28.0
set input_x 35.8
set tail_w 4.0
set input_w 10.0
set tail_row [device sky130_fd_pr__nfet_01v8 {w 4 l 0.5 nf 6 viagl 100} $tail_x $pre_y]
set input_row [device sky130_fd_pr__nfet_01v8 {w 10 l 0.42 nf 10 viagl 100} $input_x $pre_y]
set t_gate [fingers $tail_x 6 0.5]
set t_diff [diffusions $tail_x 6 0.5]
set i_gate [fingers $input_x 10 0.42]
set i_diff [diffusions $input_x 10 0.42]

# Straps: VSS, TAIL1, TAIL2, OUTN, OUTP
set vss_y 47.4
set tail1_y 45.4
set tail2_y 46.6
set outp_y 49.9
set outn_y 50.5
set input_ring [ring $input_x -[lindex [half $input_row] 0]]
hwire metal2 $vss_y $vss_x $input_ring
via1 $vss_x $vss_y
via1 [ring $tail_x -[lindex [half $tail_row] 0]] $vss_y
via1 $input_ring $vss_y
foreach k {0 1 3 5 6} {
    via1 [lindex $t_diff $k] $vss_y
}
hwire metal2 $tail1_y [lindex $t_diff 2] [lindex $i_diff 10]
via1 [lindex $t_diff 2] $tail1_y
foreach k {0 1 5 9 10} {
    via1 [lindex $i_diff $k] $tail1_y
}
hwire metal2 $tail2_y [lindex $t_diff 4] [lindex $i_diff 7]
foreach x [list [lindex $t_diff 4] [lindex $i_diff 3] [lindex $i_diff 7]] {
    via1 $x $tail2_y
}

# Tail gates share one bar to NBIAS; the end dummies go to VSS
set bar_y [pad $pre_y $tail_w -1 nfet]
rect metal1 [expr {[lindex $t_gate 1] - 0.23}] [expr {$bar_y - 0.115}] \
    [expr {[lindex $t_gate 4] + 0.23}] [expr {$bar_y + 0.115}]
gate_to_track $tail_x $bar_y 42.4
hwire metal2 42.4 $nbias_x $tail_x
via1 $nbias_x 42.4
foreach k {0 5} {
    gate_to_strap [lindex $t_gate $k] [pad $pre_y $tail_w 1 nfet] 1 $vss_y
}

# Input row, common centroid B C D A A D C B between dummies tied to TAIL1
#   A xin_p (INP, OUTN, TAIL1)  B xref_p (REFP, OUTP, TAIL1)
#   C xin_n (INN, OUTP, TAIL2)  D xref_n (REFN, OUTN, TAIL2)
set top_pad [pad $pre_y $input_w 1 nfet]
set bottom_pad [pad $pre_y $input_w -1 nfet]
foreach {k y} {4 52.6 5 52.6 2 53.2 7 53.2} {
    gate_to_track [lindex $i_gate $k] $top_pad $y
}
foreach {k y} {3 39.4 6 39.4 1 38.8 8 38.8} {
    gate_to_track [lindex $i_gate $k] $bottom_pad $y
}
hwire metal2 52.6 $vinp_x [lindex $i_gate 5]
hwire metal2 53.2 $vinn_x [lindex $i_gate 7]
hwire metal2 39.4 $refn_x [lindex $i_gate 6]
hwire metal2 38.8 $refp_x [lindex $i_gate 8]
via1 $vinp_x 52.6
via1 $vinn_x 53.2
via1 $refn_x 39.4
via1 $refp_x 38.8
gate_to_strap [lindex $i_gate 0] $bottom_pad -1 $tail1_y
gate_to_strap [lindex $i_gate 9] $bottom_pad -1 $tail1_y

# Outputs: both straps start at the OUTP line beside the tails and end on
# their loads, so their lengths differ by one load pitch only
set loads_x 46.4
set loads_y 28.0
set load_x {}
foreach k {0 1 2 3} {
    lappend load_x [expr {$loads_x + ($k - 1.5) * 1.89}]
}
set latch_x 32.525
set outp_x 24.5
set outn_x [expr {2 * $latch_x - $outp_x}]
hwire metal2 $outp_y $outp_x [lindex $load_x 1]
hwire metal2 $outn_y $outp_x [lindex $load_x 2]
foreach k {2 8} {
    via1 [lindex $i_diff $k] $outp_y
}
foreach k {4 6} {
    via1 [lindex $i_diff $k] $outn_y
}
via1 $outp_x $outp_y
via1 $outn_x $outn_y

# Loads, 1.41 x 48 um with a dummy on each side; OUTP and OUTN at the top
set loads_cell [device sky130_fd_pr__res_high_po_1p41 {l 48 nx 4 viagl 100 viagr 100} $loads_x $loads_y]
set loads_half [lindex [half $loads_cell] 0]
set head_top [expr {$loads_y + 25.0}]
set head_bottom [expr {$loads_y - 25.0}]
foreach {k y} [list 1 $outp_y 2 $outn_y] {
    set x [lindex $load_x $k]
    vwire metal1 $x [expr {$y - 0.2}] $head_top
    via1 $x $y
    via1 $x 3.0
}
foreach head [list $head_top $head_bottom] {
    rect metal1 [expr {[ring $loads_x -$loads_half] - 0.1}] [expr {$head - 0.5}] [lindex $load_x 0] [expr {$head + 0.5}]
    rect metal1 [lindex $load_x 3] [expr {$head - 0.5}] [expr {[ring $loads_x $loads_half] + 0.1}] [expr {$head + 0.5}]
}

# Supply rails along the bottom for the loads and the latch
set rail_vss_x 51.0
set rail_vdd_x 56.0
hwire metal2 3.0 $vdd_x $rail_vdd_x 0.5
via1 $vdd_x 3.0
hwire metal2 1.9 $vss_x $rail_vss_x
via1 $vss_x 1.9
via1 [ring $loads_x -$loads_half] 1.9

# Latch device sizes, as in cells/strongarm.spice; a resize is an edit here.
# w is the width of one finger, so the tail and the input pair are two fingers.
set latch {
    tail      {w 2 l 0.15 nf 2}
    input     {w 4 l 0.15 nf 2}
    cross_n   {w 2 l 0.15}
    cross_p   {w 2 l 0.35}
    reset     {w 1 l 0.15}
    buffer_n  {w 1 l 0.15}
    buffer_p  {w 2 l 0.15}
    rail_p    {w 4 l 0.15}
    rail_n    {w 2 l 0.15}
    rail_pull {w 5 l 0.15}
}

proc size {name key} {
    global latch
    return [dict get $latch $name $key]
}

# Generate one latch cell; single fingers keep only the gate contact in use
proc latch_cell {generator name {contact ""} {ring ""}} {
    global latch
    set parameters [dict get $latch $name]
    if {$contact == "top"} {
        lappend parameters botc 0
    } elseif {$contact == "bottom"} {
        lappend parameters topc 0
    }
    if {$ring != ""} {
        lappend parameters $ring 100
    }
    return [make $generator $parameters]
}

# A single finger with one gate contact is drawn off the cell centre, towards
# the side without a contact; return that offset so the channel can be placed
proc offset {type contact} {
    set gap [expr {$type == "pfet" ? 0.32 : 0.275}]
    set shift [expr {($gap + 0.035) / 2.0}]
    return [expr {$contact == "bottom" ? $shift : -$shift}]
}

proc place_finger {cell type contact x y {orientation 0}} {
    place $cell $x [expr {$y - [offset $type $contact]}] $orientation
}

# Mirror a left-half x about the latch axis
proc mirror {x} {
    global latch_x
    return [expr {2 * $latch_x - $x}]
}

# Strip centres of a single finger, outer side first (left half)
proc strips {x length} {
    set offset [expr {$length / 2.0 + 0.145}]
    return [list [expr {$x - $offset}] [expr {$x + $offset}]]
}

# Spines on metal3
set dn_x 29.2
set on_x 31.6
set set_x 30.62
set op_x [mirror $on_x]
set dp_x [mirror $dn_x]
set reset_x [mirror $set_x]

# Latch rows, from the input pair down to the buffers
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set input_cell [latch_cell $nfet input]
set tail_cell [latch_cell $nfet tail]
set cross_n_left [latch_cell sky130_fd_pr__nfet_01v8_lvt cross_n bottom]
set cross_n_right [latch_cell sky130_fd_pr__nfet_01v8_lvt cross_n top]
set cross_p_left [latch_cell sky130_fd_pr__pfet_01v8_lvt cross_p bottom viagl]
set cross_p_right [latch_cell sky130_fd_pr__pfet_01v8_lvt cross_p top viagl]
set reset_cell [latch_cell $pfet reset bottom viagl]
set buffer_p_cell [latch_cell $pfet buffer_p top viagl]
set buffer_n_cell [latch_cell $nfet buffer_n top]

set y1 33.5
set y2 [expr {$y1 - [lindex [half $input_cell] 1] - 1.2 - [lindex [half $cross_n_left] 1]}]
set y3 [expr {$y2 - [lindex [half $cross_n_left] 1] - 0.9 - [lindex [half $cross_p_left] 1]}]
set y4 [expr {$y3 - [lindex [half $cross_p_left] 1] - 0.3 - [lindex [half $reset_cell] 1]}]
set y5 [expr {$y4 - [lindex [half $reset_cell] 1] - 0.3 - [lindex [half $buffer_p_cell] 1]}]
set y6 [expr {$y5 - [lindex [half $buffer_p_cell] 1] - 0.9 - [lindex [half $buffer_n_cell] 1]}]
set column_x 30.4

# Input pair and tail: TAIL in the middle, DN and DP on the pair's centre strips
set input_x [expr {$latch_x - [lindex [half $tail_cell] 0] - [lindex [half $input_cell] 0]}]
place $input_cell $input_x $y1
place $input_cell [mirror $input_x] $y1 h
place $tail_cell $latch_x $y1
set w [size input w]
set in_diff [diffusions $input_x 2 0.15]
set in_gate [fingers $input_x 2 0.15]
set tail_diff [diffusions $latch_x 2 0.15]
set tail_gate [fingers $latch_x 2 0.15]
hwire metal2 [expr {$y1 - 0.6}] [lindex $in_diff 0] [mirror [lindex $in_diff 0]]
foreach x [list [lindex $in_diff 0] [lindex $in_diff 2] [lindex $tail_diff 1]] {
    via1 $x [expr {$y1 - 0.6}]
    via1 [mirror $x] [expr {$y1 - 0.6}]
}
hwire metal2 [expr {$y1 + 0.6}] $vss_x [lindex $tail_diff 2]
via1 $vss_x [expr {$y1 + 0.6}]
via1 [lindex $tail_diff 0] [expr {$y1 + 0.6}]
via1 [lindex $tail_diff 2] [expr {$y1 + 0.6}]
hwire metal2 $y1 $dn_x [lindex $in_diff 1] 0.26
hwire metal2 $y1 [mirror [lindex $in_diff 1]] $dp_x 0.26
via1 [lindex $in_diff 1] $y1
via1 [mirror [lindex $in_diff 1]] $y1
spine $dn_x $y1
spine $dp_x $y1

# Input gates: the first finger has its contact below, the second above
foreach {k side} {0 -1 1 1} {
    set lane [gate_via [lindex $in_gate $k] [pad $y1 $w $side nfet] $side]
    gate_via [mirror [lindex $in_gate $k]] [pad $y1 $w $side nfet] $side
    hwire metal2 $lane $outp_x [lindex $in_gate $k] 0.26
    hwire metal2 $lane [mirror [lindex $in_gate $k]] $outn_x 0.26
    via1 $outp_x $lane
    via1 $outn_x $lane
}
set input_bottom [expr {[pad $y1 $w -1 nfet] - 0.1}]
vwire metal1 $outp_x [expr {$input_bottom - 0.2}] [expr {$outp_y + 0.2}] 0.3
vwire metal1 $outn_x [expr {$input_bottom - 0.2}] [expr {$outn_y + 0.2}] 0.3

# Clock to both tail fingers through the spine on the axis
foreach {k side} {0 -1 1 1} {
    set lane [gate_via [lindex $tail_gate $k] [pad $y1 [size tail w] $side nfet] $side]
    hwire metal2 $lane [lindex $tail_gate $k] $latch_x 0.26
    spine $latch_x $lane
}
set clock_y 29.85
hwire metal2 $clock_y 0 $latch_x 0.3
spine $latch_x $clock_y

# Cross-coupled nmos: DN outside, ON inside; gates cross over the axis
set w [size cross_n w]
place_finger $cross_n_left nfet bottom $column_x $y2
place_finger $cross_n_right nfet top [mirror $column_x] $y2 h
lassign [strips $column_x 0.15] outer inner
foreach {x spine lane} [list $outer $dn_x 0.5 $inner $on_x -0.5] {
    set y [expr {$y2 + $lane}]
    hwire metal2 $y $x $spine 0.26
    hwire metal2 $y [mirror $x] [mirror $spine] 0.26
    via1 $x $y
    via1 [mirror $x] $y
    spine $spine $y
    spine [mirror $spine] $y
}
set lane [gate_via $column_x [pad $y2 $w -1 nfet] -1]
hwire metal2 $lane $column_x $op_x 0.26
spine $op_x $lane
set lane [gate_via [mirror $column_x] [pad $y2 $w 1 nfet] 1]
hwire metal2 $lane $on_x [mirror $column_x] 0.26
spine $on_x $lane

# Cross-coupled pmos: VDD outside, ON inside
set w [size cross_p w]
place_finger $cross_p_left pfet bottom $column_x $y3
place_finger $cross_p_right pfet top [mirror $column_x] $y3 h
lassign [strips $column_x 0.35] outer inner
set vdd_lane [expr {$y3 + 0.5}]
hwire metal2 $vdd_lane $vdd_x [mirror $outer]
via1 $vdd_x $vdd_lane
foreach x [list $outer [ring $column_x -[lindex [half $cross_p_left] 0]]] {
    via1 $x $vdd_lane
    via1 [mirror $x] $vdd_lane
}
set y [expr {$y3 - 0.5}]
hwire metal2 $y $inner $on_x 0.26
hwire metal2 $y $op_x [mirror $inner] 0.26
via1 $inner $y
via1 [mirror $inner] $y
spine $on_x $y
spine $op_x $y
set lane [gate_via $column_x [pad $y3 $w -1 pfet] -1]
hwire metal2 $lane $column_x $op_x 0.26
spine $op_x $lane
set lane [gate_via [mirror $column_x] [pad $y3 $w 1 pfet] 1]
hwire metal2 $lane $on_x [mirror $column_x] 0.26
spine $on_x $lane

# Reset switches: ON and DN on the inner strips, VDD outside
set w [size reset w]
set reset_width [expr {2 * [lindex [half $reset_cell] 0]}]
set reset_on_x $column_x
set reset_dn_x [expr {$column_x - $reset_width}]
foreach x [list $reset_on_x $reset_dn_x] {
    place_finger $reset_cell pfet bottom $x $y4
    place_finger $reset_cell pfet bottom [mirror $x] $y4 h
}
set drain_lane [expr {$y4 + 0.25}]
set vdd_lane [expr {$y4 - 0.25}]
hwire metal2 $vdd_lane $vdd_x [mirror [ring $reset_dn_x -[lindex [half $reset_cell] 0]]] 0.26
via1 $vdd_x $vdd_lane
foreach {x spine} [list $reset_on_x $on_x $reset_dn_x $dn_x] {
    lassign [strips $x 0.15] outer inner
    foreach point [list $outer [ring $x -[lindex [half $reset_cell] 0]]] {
        via1 $point $vdd_lane
        via1 [mirror $point] $vdd_lane
    }
    hwire metal2 $drain_lane $inner $spine 0.26
    hwire metal2 $drain_lane [mirror $spine] [mirror $inner] 0.26
    via1 $inner $drain_lane
    via1 [mirror $inner] $drain_lane
    spine $spine $drain_lane
    spine [mirror $spine] $drain_lane
}
set clock_lane [expr {[pad $y4 $w -1 pfet] - 0.1}]
hwire metal2 $clock_lane $reset_dn_x [mirror $reset_dn_x] 0.26
foreach x [list $reset_dn_x $reset_on_x] {
    gate_via $x [pad $y4 $w -1 pfet] -1
    gate_via [mirror $x] [pad $y4 $w -1 pfet] -1
}
spine $latch_x $clock_lane

# Buffers: ON drives SET, OP drives RESET
foreach {cell y type vdd_or_vss supply_x} [list $buffer_p_cell $y5 pfet 1 $vdd_x $buffer_n_cell $y6 nfet 0 $vss_x] {
    set w [size [expr {$type == "pfet" ? "buffer_p" : "buffer_n"}] w]
    place_finger $cell $type top $column_x $y
    place_finger $cell $type top [mirror $column_x] $y h
    lassign [strips $column_x 0.15] outer inner
    set offset [expr {$w / 4.0}]
    set supply_lane [expr {$y - $offset}]
    hwire metal2 $supply_lane $supply_x [mirror $outer] 0.26
    via1 $supply_x $supply_lane
    via1 $outer $supply_lane
    via1 [mirror $outer] $supply_lane
    if {$type == "pfet"} {
        set ring_x [ring $column_x -[lindex [half $cell] 0]]
        via1 $ring_x $supply_lane
        via1 [mirror $ring_x] $supply_lane
    }
    up $inner [expr {$y + $offset}]
    up [mirror $inner] [expr {$y + $offset}]
    set lane [gate_via $column_x [pad $y $w 1 $type] 1]
    gate_via [mirror $column_x] [pad $y $w 1 $type] 1
    hwire metal2 $lane $column_x $on_x 0.26
    hwire metal2 $lane $op_x [mirror $column_x] 0.26
    spine $on_x $lane
    spine $op_x $lane
}

# Rail latch beside the loads: QB side on the left, Q side on the right
set rail_x 53.6
set rail_left [expr {$rail_x - 1.1}]
set rail_right [expr {$rail_x + 1.1}]
set set_lane 7.8
set reset_lane 7.2
set pull_cell [latch_cell $nfet rail_pull bottom viagl]
set n_left [latch_cell $nfet rail_n top viagl]
set n_right [latch_cell $nfet rail_n bottom viagl]
set p_left [latch_cell $pfet rail_p top viagl]
set p_right [latch_cell $pfet rail_p bottom viagl]
set ya [expr {$set_lane + 0.5 + [lindex [half $pull_cell] 1] + 0.2}]
set yb [expr {$ya + [lindex [half $pull_cell] 1] + 0.4 + [lindex [half $n_left] 1]}]
set yc [expr {$yb + [lindex [half $n_left] 1] + 0.8 + [lindex [half $p_left] 1]}]
place_finger $pull_cell nfet bottom $rail_left $ya
place_finger $pull_cell nfet bottom $rail_right $ya h
place_finger $n_left nfet top $rail_left $yb
place_finger $n_right nfet bottom $rail_right $yb h
place_finger $p_left pfet top $rail_left $yc
place_finger $p_right pfet bottom $rail_right $yc h
lassign [strips $rail_left 0.15] source_left qb_x
lassign [strips $rail_right 0.15] q_x source_right

# Set and reset pull QB and Q low
set w [size rail_pull w]
set lane [expr {[pad $ya $w -1 nfet]}]
gate_to_track $rail_left $lane $set_lane
gate_to_track $rail_right $lane $reset_lane
hwire metal2 $set_lane $set_x $rail_left 0.3
hwire metal2 $reset_lane $reset_x $rail_right 0.3
spine $set_x $set_lane
spine $reset_x $reset_lane
vwire metal3 $set_x $set_lane [expr {$y5 + [size buffer_p w] / 4.0}]
vwire metal3 $reset_x $reset_lane [expr {$y5 + [size buffer_p w] / 4.0}]

# Sources of each rail latch row, drains to the Q and QB spines
vwire metal1 $rail_vss_x 1.9 [expr {$yb - 0.5}]
vwire metal1 $rail_vdd_x 3.0 [expr {$yc - 1.0}]
via1 $rail_vss_x 1.9
via1 $rail_vdd_x 3.0
foreach {y offset supply_x cell} [list $ya 1.0 $rail_vss_x $pull_cell $yb 0.5 $rail_vss_x $n_left $yc 1.0 $rail_vdd_x $p_left] {
    set lane [expr {$y - $offset}]
    set ring_x [ring $rail_left -[lindex [half $cell] 0]]
    hwire metal2 $lane [expr {min($supply_x, $ring_x)}] [expr {max($supply_x, $source_right)}] 0.26
    foreach x [list $supply_x $ring_x $source_left $source_right] {
        via1 $x $lane
    }
    up $qb_x [expr {$y + $offset}]
    up $q_x [expr {$y + $offset}]
}

# Cross coupling: Q to the left gates from above, QB to the right gates from below
foreach {y type cell} [list $yb nfet $n_left $yc pfet $p_left] {
    set w [expr {$type == "pfet" ? [size rail_p w] : [size rail_n w]}]
    set lane [gate_via $rail_left [pad $y $w 1 $type] 1]
    hwire metal2 $lane $rail_left $q_x 0.26
    spine $q_x $lane
    set lane [gate_via $rail_right [pad $y $w -1 $type] -1]
    hwire metal2 $lane $qb_x $rail_right 0.26
    spine $qb_x $lane
}
set q_y [expr {$yc + [lindex [half $p_left] 1] + 0.6}]
set qb_y [expr {$q_y + 0.6}]
vwire metal3 $q_x [expr {$ya + 0.8}] [expr {$q_y + 0.2}]
vwire metal3 $qb_x [expr {$ya + 0.8}] [expr {$qb_y + 0.2}]
hwire metal2 $q_y $q_x $width 0.3
hwire metal2 $qb_y $qb_x $width 0.3
spine $q_x $q_y
spine $qb_x $qb_y

# Spines
vwire metal3 $dn_x [expr {$y4 + 0.05}] [expr {$y1 + 0.2}]
vwire metal3 $dp_x [expr {$y4 + 0.05}] [expr {$y1 + 0.2}]
vwire metal3 $on_x [expr {[pad $y6 [size buffer_n w] 1 nfet] - 0.1}] [expr {[pad $y2 [size cross_n w] 1 nfet] + 0.3}]
vwire metal3 $op_x [expr {[pad $y6 [size buffer_n w] 1 nfet] - 0.1}] [expr {[pad $y2 [size cross_n w] 1 nfet] + 0.3}]
vwire metal3 $latch_x [expr {$clock_lane - 0.2}] [expr {[pad $y1 [size tail w] 1 nfet] + 0.3}]

# Wells of the pmos rows joined into one
set well_half [expr {[lindex [half $reset_cell] 0]}]
rect nwell [expr {$reset_dn_x - $well_half}] [expr {$y5 - [lindex [half $buffer_p_cell] 1]}] \
    [mirror [expr {$reset_dn_x - $well_half}]] [expr {$y3 + [lindex [half $cross_p_left] 1]}]
rect nwell [expr {$rail_left - 1.0}] [expr {$yc - [lindex [half $p_left] 1]}] \
    [expr {$rail_right + 1.0}] [expr {$yc + [lindex [half $p_left] 1]}]

# Ports on the sides
pin LAD_LO metal1 $ladder_x 0.3
pin LAD_HI metal1 $ladder_x [expr {$height - 0.3}]
pin LAD_MID metal2 0.3 28.0
pin REFN_NARROW metal2 0.3 14.9
pin REFN_WIDE metal2 0.3 18.1
pin REFP_NARROW metal2 0.3 39.4
pin REFP_WIDE metal2 0.3 42.6
pin Q metal2 [expr {$width - 0.3}] $q_y
pin QB metal2 [expr {$width - 0.3}] $qb_y
pin CLK metal2 0.3 $clock_y
foreach {name x} [list VSS $vss_x RANGE_B $range_b_x RANGE $range_x VDD $vdd_x \
                      VINP $vinp_x VINN $vinn_x NBIAS $nbias_x] {
    pin $name metal1 $x 0.3
}

# Write the layout
select top cell
file mkdir $output

gds write $output/slice.gds
puts "slice: [expr {$width}] x [expr {$height}] um written to $output/slice.gds"
quit -noprompt
