# Comparator slice layout

# Coordinates are in um from the lower left corner of the slice. Every
# generated device is placed with its own origin, the centre of its bounding
# box, at the point given.

set height 56.0
set width 56.7
set output build/layout

set drawn_cell slice
source layout/draw.tcl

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

# Place via1 with both metals stretched along y, for strips closer than a via pad
proc via1_tall {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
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
set shield_p_x 19.3
set vinp_x 19.9
set shield_n_x 20.5
set vinn_x 21.1
set vss_x 21.9
set refn_x 22.9
set refp_x 23.6
set nbias_x 24.5

# Shared lines, bottom edge to top edge
# VINP and VINN each run between two VSS lines at the same gap, so that supply and
# bias noise reach both inputs alike. NBIAS runs right of the reference lines.
foreach {x w} [list $vss_left_x 0.8 $range_b_x 0.4 $range_x 0.4 $vdd_x 1.0 $shield_p_x 0.4 \
                   $vinp_x 0.4 $shield_n_x 0.4 $vinn_x 0.4 $vss_x 0.8 $nbias_x 0.4] {
    vwire metal1 $x 0 $height $w
}
hwire metal2 31.0 $vss_left_x $vss_x
foreach x [list $vss_left_x $shield_p_x $shield_n_x $vss_x] {
    via1 $x 31.0
}

# Ladder segment, one resistor at each quarter of the height
set ladder_y {14.0 42.0}
foreach y $ladder_y {
    set cell [device sky130_fd_pr__res_high_po_2p85 {l 0.52 viagr 100} $ladder_x $y]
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
set outp_y 48.9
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

# Outputs: straps from the drains to the loads, and drops to the latch below
set loads_x 46.4
set loads_y 28.0
set load_x {}
foreach k {0 1 2 3} {
    lappend load_x [expr {$loads_x + ($k - 1.5) * 1.89}]
}
set outp_x [lindex $i_diff 2]
set outn_x [lindex $i_diff 4]
set latch_x [expr {($outp_x + $outn_x) / 2.0}]
hwire metal2 $outp_y $outp_x [lindex $load_x 1]
hwire metal2 $outn_y $outn_x [lindex $load_x 2]
foreach k {2 8} {
    via1 [lindex $i_diff $k] $outp_y
}
foreach k {4 6} {
    via1 [lindex $i_diff $k] $outn_y
}
set drop_y [expr {$pre_y - $input_w / 2.0 + 0.35}]
up $outp_x $drop_y
up $outn_x $drop_y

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
    tail       {w 2 l 0.15 nf 2}
    input      {w 4 l 0.15 nf 2}
    cross_n    {w 4 l 0.15}
    cross_p    {w 4 l 0.35}
    reset      {w 1 l 0.15}
    buffer_n   {w 1 l 0.15}
    buffer_p   {w 2 l 0.15}
    inverter_n {w 1 l 0.15}
    inverter_p {w 2 l 0.15}
    rail_up    {w 8 l 0.15}
    rail_down  {w 4 l 0.15}
    keeper_n   {w 0.42 l 0.15}
    keeper_p   {w 0.42 l 0.15}
}

proc size {name key} {
    global latch
    return [dict get $latch $name $key]
}

# Generate one latch cell with its gate contact on the top, the bottom or both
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
    if {$contact == ""} {
        return 0.0
    }
    set gap [expr {$type == "pfet" ? 0.32 : 0.275}]
    set shift [expr {($gap + 0.035) / 2.0}]
    return [expr {$contact == "bottom" ? $shift : -$shift}]
}

proc place_finger {cell type contact x y {orientation 0}} {
    place $cell $x [expr {$y - [offset $type $contact]}] $orientation
}

# Distance from the channel centre of a placed finger to its cell edge above (1) or below (-1)
proc reach {cell type contact side} {
    return [expr {[lindex [half $cell] 1] - $side * [offset $type $contact]}]
}

# Mirror a left-half x about the latch axis
proc mirror {x} {
    global latch_x
    return [expr {2 * $latch_x - $x}]
}

# Join two gate contacts of one column, which face each other across a gap
proc gate_link {x1 y1 x2 y2} {
    rect metal1 [expr {min($x1, $x2) - 0.155}] [expr {min($y1, $y2) - 0.115}] \
        [expr {max($x1, $x2) + 0.155}] [expr {max($y1, $y2) + 0.115}]
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set input_cell [latch_cell $nfet input]
set tail_cell [latch_cell $nfet tail]
set cross_n_cell [latch_cell sky130_fd_pr__nfet_01v8_lvt cross_n bottom]
set cross_p_cell [latch_cell sky130_fd_pr__pfet_01v8_lvt cross_p top viagl]
# The reset rings have no metal1, because the clock lane crosses them; their
# well is tied through the cross and buffer rings.
set reset_cell [latch_cell $pfet reset bottom]
set buffer_p_cell [latch_cell $pfet buffer_p "" viagl]
set buffer_n_cell [latch_cell $nfet buffer_n top]

# Latch rows under the preamplifier, from the input pair down to the buffers
# The input row sits as high as the REFP and REFN gate tracks above it allow,
# counting the via2 on its upper gate lane, which keeps the OUTP and OUTN drops short.
set w [size input w]
set y1 [expr {38.8 - 0.2 - 0.14 - 0.2 - [pad 0 $w 1 nfet] - 0.1}]
set y2 [expr {$y1 - [lindex [half $input_cell] 1] - 0.3 - [reach $cross_n_cell nfet bottom 1]}]
set cross_gap 1.8
set y3 [expr {[pad $y2 [size cross_n w] -1 nfet] - $cross_gap - [size cross_p w] / 2.0 - 0.32}]
set y4 [expr {$y3 - [reach $cross_p_cell pfet top -1] - 0.3 - [reach $reset_cell pfet bottom 1]}]
set y5 [expr {$y4 - [reach $reset_cell pfet bottom -1] - 0.3 - [reach $buffer_p_cell pfet "" 1]}]
# An nmos ring sits 0.18 um inside its cell, so a pmos row next to it needs at least
# 0.16 um between the cells to keep its well 0.34 um from the tap.
set y6 [expr {$y5 - [reach $buffer_p_cell pfet "" -1] - 0.45 - [reach $buffer_n_cell nfet top 1]}]

# Columns: cross pair, reset of ON, buffer; reset of DN outside it
set pair_x [expr {$latch_x - [lindex [half $tail_cell] 0] - [lindex [half $input_cell] 0]}]
set column_x [expr {$pair_x + 0.22}]
set reset_dn_x [expr {$column_x - 2 * [lindex [half $reset_cell] 0]}]
set on_x [expr {$column_x + 0.22}]
set dn_x [expr {$reset_dn_x + 0.22}]

# Input pair and tail: TAIL on the outer strips and the tail's middle, DN in the middle
place $input_cell $pair_x $y1
place $input_cell [mirror $pair_x] $y1 h
place $tail_cell $latch_x $y1
set in_diff [diffusions $pair_x 2 0.15]
set in_gate [fingers $pair_x 2 0.15]
set tail_diff [diffusions $latch_x 2 0.15]
set tail_gate [fingers $latch_x 2 0.15]
set tail_y [expr {$y1 - 0.6}]
hwire metal2 $tail_y [lindex $in_diff 0] [mirror [lindex $in_diff 0]]
foreach x [list [lindex $in_diff 0] [lindex $in_diff 2]] {
    via1 $x $tail_y
    via1 [mirror $x] $tail_y
}
via1 $latch_x $tail_y
set vss_lane [expr {$y1 + 0.6}]
hwire metal2 $vss_lane $vss_x [lindex $tail_diff 2]
foreach x [list $vss_x [lindex $tail_diff 0] [lindex $tail_diff 2]] {
    via1 $x $vss_lane
}
hwire metal2 $y1 $dn_x [lindex $in_diff 1] 0.26
hwire metal2 $y1 [mirror [lindex $in_diff 1]] [mirror $dn_x] 0.26
via1 [lindex $in_diff 1] $y1
via1 [mirror [lindex $in_diff 1]] $y1
spine $dn_x $y1
spine [mirror $dn_x] $y1

# Input gates from the OUTP and OUTN drops; the first finger has its contact below
set lanes {}
foreach {k side} {0 -1 1 1} {
    set lane [gate_via [lindex $in_gate $k] [pad $y1 $w $side nfet] $side]
    gate_via [mirror [lindex $in_gate $k]] [pad $y1 $w $side nfet] $side
    hwire metal2 $lane [lindex $in_gate $k] $outp_x 0.26
    hwire metal2 $lane $outn_x [mirror [lindex $in_gate $k]] 0.26
    spine $outp_x $lane
    spine $outn_x $lane
    lappend lanes $lane
}
vwire metal3 $outp_x [expr {[lindex $lanes 0] - 0.15}] [expr {$drop_y + 0.15}] 0.3
vwire metal3 $outn_x [expr {[lindex $lanes 0] - 0.15}] [expr {$drop_y + 0.15}] 0.3

# Clock to both tail fingers through the spine on the axis
set clock_top 0
foreach {k side} {0 -1 1 1} {
    set lane [gate_via [lindex $tail_gate $k] [pad $y1 [size tail w] $side nfet] $side]
    hwire metal2 $lane [lindex $tail_gate $k] $latch_x 0.26
    spine $latch_x $lane
    set clock_top [expr {max($clock_top, $lane)}]
}
set clock_y 29.85
hwire metal2 $clock_y 0 $latch_x 0.3
spine $latch_x $clock_y

# Cross-coupled pair: each column is one inverter, nmos above pmos, with
# the gate contacts facing each other across the gap and ON on the inner strips
set w [size cross_n w]
set p_x [expr {$column_x - 0.1}]
place_finger $cross_n_cell nfet bottom $column_x $y2
place_finger $cross_n_cell nfet bottom [mirror $column_x] $y2 h
place_finger $cross_p_cell pfet top $p_x $y3
place_finger $cross_p_cell pfet top [mirror $p_x] $y3 h
set n_pad [pad $y2 $w -1 nfet]
set p_pad [pad $y3 [size cross_p w] 1 pfet]
gate_link $column_x $n_pad $p_x $p_pad
gate_link [mirror $column_x] $n_pad [mirror $p_x] $p_pad
set n_end [expr {$y2 - $w / 2.0 + 0.25}]
set p_end [expr {$y3 + [size cross_p w] / 2.0 - 0.25}]
foreach x [list $on_x [mirror $on_x]] {
    via1 $x $n_end
    via1 $x $p_end
    vwire metal2 $x $p_end $n_end 0.26
}

# Cross the gates over the axis: ON to the right column, OP to the left one
# The two crossings need separate heights, so OP sits one track lower.
set on_lane [expr {$n_pad - 0.6}]
set op_lane [expr {$on_lane - 0.6}]
set jog_x [expr {$on_x + 0.38}]
hwire metal2 $on_lane $on_x $jog_x 0.26
via1 $jog_x $on_lane
hwire metal1 $on_lane $jog_x [mirror $column_x] 0.26
hwire metal2 $op_lane [mirror $jog_x] [mirror $on_x] 0.26
via1 [mirror $jog_x] $op_lane
hwire metal1 $op_lane $column_x [mirror $jog_x] 0.26

# DN from the cross nmos source to its spine
set dn_lane [expr {$y2 + 1.0}]
hwire metal2 $dn_lane $dn_x [expr {$column_x - 0.22}] 0.26
hwire metal2 $dn_lane [mirror [expr {$column_x - 0.22}]] [mirror $dn_x] 0.26
via1 [expr {$column_x - 0.22}] $dn_lane
via1 [mirror [expr {$column_x - 0.22}]] $dn_lane
spine $dn_x $dn_lane
spine [mirror $dn_x] $dn_lane

# VDD to the cross pmos sources and rings
set vdd_lane [expr {$y3 - 0.5}]
set p_ring [ring $p_x -[lindex [half $cross_p_cell] 0]]
hwire metal2 $vdd_lane $vdd_x [mirror $p_ring]
via1 $vdd_x $vdd_lane
foreach x [list $p_ring [expr {$p_x - 0.32}]] {
    via1 $x $vdd_lane
    via1 [mirror $x] $vdd_lane
}

# Reset switches: ON straight down from the cross pmos, DN onto its spine
set w [size reset w]
foreach x [list $column_x $reset_dn_x] {
    place_finger $reset_cell pfet bottom $x $y4
    place_finger $reset_cell pfet bottom [mirror $x] $y4 h
}
vwire metal1 $on_x [expr {$y4 + $w / 2.0 - 0.05}] [expr {$y3 - [size cross_p w] / 2.0 + 0.05}] 0.23
vwire metal1 [mirror $on_x] [expr {$y4 + $w / 2.0 - 0.05}] [expr {$y3 - [size cross_p w] / 2.0 + 0.05}] 0.23
set vdd_lane [expr {$y4 + 0.25}]
set low_lane [expr {$y4 - 0.25}]
hwire metal2 $vdd_lane $vdd_x [mirror [expr {$reset_dn_x - 0.22}]] 0.26
via1 $vdd_x $vdd_lane
foreach x [list $column_x $reset_dn_x] {
    via1 [expr {$x - 0.22}] $vdd_lane
    via1 [mirror [expr {$x - 0.22}]] $vdd_lane
}
up $dn_x $low_lane
up [mirror $dn_x] $low_lane
set clock_lane [pad $y4 $w -1 pfet]
hwire metal1 $clock_lane [expr {$reset_dn_x - 0.155}] [mirror [expr {$reset_dn_x - 0.155}]] 0.26
up $latch_x $clock_lane

# Buffers: ON drives SET, OP drives RESET
set w [size buffer_p w]
place_finger $buffer_p_cell pfet "" $column_x $y5
place_finger $buffer_p_cell pfet "" [mirror $column_x] $y5 h
place_finger $buffer_n_cell nfet top $column_x $y6
place_finger $buffer_n_cell nfet top [mirror $column_x] $y6 h
set top_via [gate_via $column_x [pad $y5 $w 1 pfet] 1]
gate_via [mirror $column_x] [pad $y5 $w 1 pfet] 1
foreach side {1 -1} {
    set x [expr {$side > 0 ? $on_x : [mirror $on_x]}]
    set gate [expr {$side > 0 ? $column_x : [mirror $column_x]}]
    via1 $x $low_lane
    vwire metal2 $x [expr {$top_via - 0.13}] $low_lane 0.26
    hwire metal2 $top_via [expr {min($x, $gate)}] [expr {max($x, $gate)}] 0.26
}
set n_pad [pad $y6 [size buffer_n w] 1 nfet]
set p_pad [pad $y5 $w -1 pfet]
gate_link $column_x $n_pad $column_x $p_pad
gate_link [mirror $column_x] $n_pad [mirror $column_x] $p_pad
set p_end [expr {$y5 - $w / 2.0 + 0.25}]
set n_end [expr {$y6 + [size buffer_n w] / 2.0 - 0.25}]
set set_lane 9.575
set reset_lane 9.075
foreach {x lane} [list $on_x $set_lane [mirror $on_x] $reset_lane] {
    via1 $x $p_end
    via1 $x $n_end
    vwire metal2 $x $n_end $p_end 0.26
    set middle [expr {($p_end + $n_end) / 2.0}]
    spine $x $middle
    vwire metal3 $x [expr {$lane - 0.15}] [expr {$middle + 0.15}] 0.3
    spine $x $lane
}
set vdd_lane [expr {$y5 + 0.5}]
set buffer_ring [ring $column_x -[lindex [half $buffer_p_cell] 0]]
hwire metal2 $vdd_lane $vdd_x [mirror $buffer_ring] 0.26
via1 $vdd_x $vdd_lane
foreach x [list $buffer_ring [expr {$column_x - 0.22}]] {
    via1 $x $vdd_lane
    via1 [mirror $x] $vdd_lane
}
set vss_lane [expr {$y6 - 0.25}]
hwire metal2 $vss_lane $vss_x [mirror [expr {$column_x - 0.22}]] 0.26
foreach x [list $vss_x [expr {$column_x - 0.22}] [mirror [expr {$column_x - 0.22}]]] {
    via1 $x $vss_lane
}

# Spines of DN, DP and the clock
vwire metal3 $dn_x [expr {$low_lane - 0.2}] [expr {$y1 + 0.2}]
vwire metal3 [mirror $dn_x] [expr {$low_lane - 0.2}] [expr {$y1 + 0.2}]
vwire metal3 $latch_x [expr {$clock_lane - 0.2}] [expr {$clock_top + 0.2}] 0.3

# Pmos rows of the latch in one well
set left [expr {$reset_dn_x - [lindex [half $reset_cell] 0]}]
rect nwell $left [expr {$y5 - [reach $buffer_p_cell pfet "" -1]}] \
    [mirror $left] [expr {$y3 + [reach $cross_p_cell pfet top 1]}]

# Rail drivers and keepers beside the loads: the SET side on the left, the RESET side on the right
set strip_x 53.6
set set_x [expr {$strip_x - 1.1}]
set reset_x [expr {$strip_x + 1.1}]
proc across {x} {
    global strip_x
    return [expr {2 * $strip_x - $x}]
}
set down_cell [latch_cell $nfet rail_down top]
set inverter_n_cell [latch_cell $nfet inverter_n]
set inverter_p_cell [latch_cell $pfet inverter_p bottom viagl]
set up_cell [latch_cell $pfet rail_up bottom viagl]
set keeper_p_cell [latch_cell $pfet keeper_p top viagl]
set keeper_n_cell [latch_cell $nfet keeper_n bottom]

set s1 [expr {$reset_lane - 0.5 - [size rail_down w] / 2.0 - 0.275}]
set s2 [expr {$set_lane + 0.5 + [size inverter_n w] / 2.0 + 0.275}]
set s3 [expr {$s2 + [reach $inverter_n_cell nfet "" 1] + 0.16 + [reach $inverter_p_cell pfet bottom -1]}]
set s4 [expr {$s3 + [reach $inverter_p_cell pfet bottom 1] + 0.3 + [reach $up_cell pfet bottom -1]}]
set s5 [expr {$s4 + [reach $up_cell pfet bottom 1] + 0.3 + [reach $keeper_p_cell pfet top -1]}]
set keeper_pad [pad $s5 [size keeper_p w] 1 pfet]
set keeper_top [expr {$s5 + [reach $keeper_p_cell pfet top 1]}]
set s6 [expr {max($keeper_pad + 1.7 + [size keeper_n w] / 2.0 + 0.275, $keeper_top + 0.16 + [reach $keeper_n_cell nfet bottom -1])}]
foreach {cell type contact y} [list $down_cell nfet top $s1 $inverter_n_cell nfet "" $s2 \
                                   $inverter_p_cell pfet bottom $s3 $up_cell pfet bottom $s4 \
                                   $keeper_p_cell pfet top $s5 $keeper_n_cell nfet bottom $s6] {
    place_finger $cell $type $contact $set_x $y
    place_finger $cell $type $contact $reset_x $y h
}
set q_x [expr {$set_x + 0.22}]
set qb_x [across $q_x]

# Rails of the strip
set strip_vss_x 51.0
set strip_vdd_x 56.0
set strip_top [expr {$s6 + [reach $keeper_n_cell nfet bottom 1] + 0.3}]
vwire metal1 $strip_vss_x 1.9 [expr {$strip_top + 0.2}]
vwire metal1 $strip_vdd_x 3.0 [expr {$s5 + 0.3}]
via1 $strip_vss_x 1.9
via1 $strip_vdd_x 3.0

# Set and reset into the gates, joined through the inverter nfet
set down_pad [pad $s1 [size rail_down w] 1 nfet]
set low_pad [pad $s2 [size inverter_n w] -1 nfet]
set high_pad [pad $s2 [size inverter_n w] 1 nfet]
set p_pad [pad $s3 [size inverter_p w] -1 pfet]
foreach x [list $set_x $reset_x] {
    gate_link $x $down_pad $x $low_pad
    gate_link $x $high_pad $x $p_pad
}
hwire metal2 $set_lane $on_x $set_x 0.3
hwire metal2 $reset_lane [mirror $on_x] $reset_x 0.3
via1 $set_x $set_lane
via1 $reset_x $reset_lane

# Inverted set and reset up to the pull-up gates
set up_via [gate_via $set_x [pad $s4 [size rail_up w] -1 pfet] -1]
gate_via $reset_x [pad $s4 [size rail_up w] -1 pfet] -1
set n_end [expr {$s2 + 0.25}]
set p_low [expr {$s3 - 0.75}]
set p_high [expr {$s3 + 0.75}]
foreach {x gate} [list $q_x $set_x $qb_x $reset_x] {
    via1 $x $n_end
    via1 $x $p_low
    via1 $x $p_high
    vwire metal2 $x $n_end $p_low 0.26
    vwire metal2 $x $p_high [expr {$up_via + 0.13}] 0.26
    hwire metal2 $up_via [expr {min($x, $gate)}] [expr {max($x, $gate)}] 0.26
}

# Supplies of each row
set down_vss [expr {$s1 + 1.2}]
set inverter_vss [expr {$s2 - 0.25}]
foreach y [list $down_vss $inverter_vss] {
    hwire metal2 $y $strip_vss_x [expr {$reset_x + 0.22}] 0.26
    foreach x [list $strip_vss_x [expr {$set_x - 0.22}] [expr {$reset_x + 0.22}]] {
        via1 $x $y
    }
}
set ring_x [ring $set_x -[lindex [half $up_cell] 0]]
foreach y [list $s3 [expr {$s4 - 2.0}]] {
    hwire metal2 $y $ring_x $strip_vdd_x 0.26
    foreach x [list $ring_x [expr {$set_x - 0.22}] [expr {$reset_x + 0.22}] [across $ring_x] $strip_vdd_x] {
        via1 $x $y
    }
}
rect metal1 [expr {$ring_x - 0.115}] [expr {$s3 - 1.5}] [expr {$ring_x + 0.115}] [expr {$s5 + 0.8}]
rect metal1 [expr {[across $ring_x] - 0.115}] [expr {$s3 - 1.5}] [expr {[across $ring_x] + 0.115}] [expr {$s5 + 0.8}]
hwire metal2 $s5 $ring_x [expr {$set_x - 0.22}] 0.26
hwire metal2 $s5 [expr {$reset_x + 0.22}] $strip_vdd_x 0.26
foreach x [list $ring_x [across $ring_x] $strip_vdd_x] {
    via1 $x $s5
}
hwire metal2 $s6 $strip_vss_x [expr {$set_x - 0.22}] 0.26
via1 $strip_vss_x $s6
set vss_detour [expr {$strip_top - 0.2}]
foreach y [list $s5 $s6] {
    via1_tall [expr {$set_x - 0.22}] $y
    via1_tall [expr {$reset_x + 0.22}] $y
}
vwire metal2 [expr {$reset_x + 0.22}] $s6 $vss_detour 0.26
hwire metal2 $vss_detour $strip_vss_x [expr {$reset_x + 0.22}] 0.26
via1 $strip_vss_x $vss_detour

# Q and QB: pull-up drains on the spines, pull-down drains across to the other spine
up $q_x [expr {$s4 + 1.0}]
up $qb_x [expr {$s4 + 1.0}]
foreach y [list $s5 $s6] {
    foreach x [list $q_x $qb_x] {
        via1_tall $x $y
        spine $x $y
    }
}
hwire metal2 $s1 $q_x $qb_x 0.26
via1 $qb_x $s1
spine $q_x $s1
set low [expr {$s1 - 1.2}]
hwire metal2 $low $q_x $qb_x 0.26
via1 $q_x $low
spine $qb_x $low

# Keepers: QB into the left column, Q into the right one
set keeper_n_pad [pad $s6 [size keeper_n w] -1 nfet]
foreach x [list $set_x $reset_x] {
    gate_link $x $keeper_pad $x $keeper_n_pad
}
set qb_lane [expr {$keeper_pad + 0.5}]
set q_lane [expr {$qb_lane + 0.6}]
hwire metal2 $qb_lane $set_x $qb_x 0.26
via1 $set_x $qb_lane
spine $qb_x $qb_lane
hwire metal2 $q_lane $q_x $reset_x 0.26
via1 $reset_x $q_lane
spine $q_x $q_lane

# Outputs to the right edge
set q_y [expr {$strip_top + 0.5}]
set qb_y [expr {$q_y + 0.6}]
vwire metal3 $q_x [expr {$low - 0.2}] [expr {$q_y + 0.2}]
vwire metal3 $qb_x [expr {$low - 0.2}] [expr {$qb_y + 0.2}]
hwire metal2 $q_y $q_x $width 0.3
hwire metal2 $qb_y $qb_x $width 0.3
spine $q_x $q_y
spine $qb_x $qb_y

# Pmos rows of the strip in one well
rect nwell [expr {$set_x - [lindex [half $up_cell] 0]}] [expr {$s3 - [reach $inverter_p_cell pfet bottom -1]}] \
    [expr {$reset_x + [lindex [half $up_cell] 0]}] [expr {$s5 + [reach $keeper_p_cell pfet top 1]}]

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
