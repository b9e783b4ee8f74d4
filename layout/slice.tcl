# Comparator slice layout

# Coordinates are in um from the lower left corner of the slice. Every
# generated device is placed with its own origin, the centre of its bounding
# box, at the point given.

set height 56.0
set width 51.5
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

proc device {generator parameters x y {orientation 0}} {
    set cell [magic::gencell_makecell sky130::$generator {*}$parameters]
    load slice
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [internal $x] [internal $y]
    return $cell
}

proc pin {name layer x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $name c $layer
    port make
}

# Finger and diffusion centres of a row drawn with nf fingers
proc pitch {length} {
    return [expr {max($length, 0.185) + 0.29}]
}

proc fingers {x count length} {
    set centres {}
    for {set k 0} {$k < $count} {incr k} {
        lappend centres [expr {$x + ($k - ($count - 1) / 2.0) * [pitch $length]}]
    }
    return $centres
}

proc diffusions {x count length} {
    set centres {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend centres [expr {$x + ($k - $count / 2.0) * [pitch $length]}]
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
hwire metal2 30.0 $vss_left_x $vss_x
via1 $vss_left_x 30.0
via1 $vss_x 30.0

# Ladder segment, one resistor at each quarter of the height
set ladder_y {14.0 42.0}
foreach y $ladder_y {
    device sky130_fd_pr__res_high_po_2p85 {l 0.5 viagr 100} $ladder_x $y
    rect metal1 [expr {[ring $ladder_x 2.255] - 0.1}] [expr {$y - 1.5}] $vss_left_x [expr {$y + 1.5}]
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
foreach {yc out_x} [list 15.0 $refn_x 41.0 $refp_x] {
    device sky130_fd_pr__nfet_01v8_lvt {w 5.5 l 0.5 nf 4 viagl 100} $mux_n_x $yc
    device sky130_fd_pr__pfet_01v8_lvt {w 5.5 l 0.35 nf 4 viagr 100} $mux_p_x $yc
    rect metal1 $vss_left_x [expr {$yc - 1.5}] [expr {[ring $mux_n_x -2.415] + 0.1}] [expr {$yc + 1.5}]
    rect metal1 [expr {[ring $mux_p_x 2.115] - 0.1}] [expr {$yc - 1.5}] $vdd_x [expr {$yc + 1.5}]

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

# Reference capacitors, mirrored so that the bottom plate contact lies over
# the left VSS line
set mim_x 16.67
foreach {y out_x tap_y} [list 11.4 $refn_x 23.4 44.6 $refp_x 32.6] {
    device sky130_fd_pr__cap_mim_m3_1 {w 20 l 20} $mim_x $y h
    foreach offset {-8.4 8.4} {
        via_stack $vss_left_x [expr {$y + $offset}] metal3
    }
    set plate_edge [expr {$tap_y > $y ? $y + 9.6 : $y - 9.6}]
    vwire metal4 $out_x [expr {min($plate_edge, $tap_y) - 0.2}] [expr {max($plate_edge, $tap_y) + 0.2}] 0.6
    via_stack $out_x $tap_y metal4
    rect metal3 [expr {$out_x - 0.3}] [expr {$tap_y - 0.3}] [expr {$out_x + 0.3}] [expr {$tap_y + 0.3}]
}
vwire metal1 $refn_x 15.0 39.4
vwire metal1 $refp_x 32.4 41.0

# Preamplifier, tails left of the input row so that TAIL1 and TAIL2 run straight
set pre_y 46.0
set tail_x 27.6
set input_x 35.8
set tail_w 4.0
set input_w 10.0
device sky130_fd_pr__nfet_01v8 {w 4 l 0.5 nf 6 viagl 100} $tail_x $pre_y
device sky130_fd_pr__nfet_01v8 {w 10 l 0.42 nf 10 viagl 100} $input_x $pre_y
set t_gate [fingers $tail_x 6 0.5]
set t_diff [diffusions $tail_x 6 0.5]
set i_gate [fingers $input_x 10 0.42]
set i_diff [diffusions $input_x 10 0.42]

# Straps: VSS, TAIL1, TAIL2, OUTN, OUTP
set vss_y 47.4
set tail1_y 46.6
set tail2_y 45.4
set outp_y 49.9
set outn_y 50.5
set input_ring [ring $input_x -4.385]
hwire metal2 $vss_y $vss_x $input_ring
via1 $vss_x $vss_y
via1 [ring $tail_x -3.205] $vss_y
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
foreach {net k track y} [list INP 4 $vinp_x 52.6 INP 5 $vinp_x 52.6 INN 2 $vinn_x 53.2 INN 7 $vinn_x 53.2] {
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
gate_to_strap [lindex $i_gate 0] $top_pad 1 $tail1_y
gate_to_strap [lindex $i_gate 9] $bottom_pad -1 $tail1_y

# Outputs: both straps start at the same finger and end on their loads
set loads_x 46.4
set loads_y 28.0
set load_x {}
foreach k {0 1 2 3} {
    lappend load_x [expr {$loads_x + ($k - 1.5) * 1.89}]
}
set outp_x 40.75
set outn_x 41.35
hwire metal2 $outp_y [lindex $i_diff 2] [lindex $load_x 1]
hwire metal2 $outn_y [lindex $i_diff 2] [lindex $load_x 2]
foreach k {2 8} {
    via1 [lindex $i_diff $k] $outp_y
}
foreach k {4 6} {
    via1 [lindex $i_diff $k] $outn_y
}
via1 $outp_x $outp_y
via1 $outn_x $outn_y

# Loads, 1.41 x 48 um with a dummy on each side; OUTP and OUTN at the top
device sky130_fd_pr__res_high_po_1p41 {l 48 nx 4 viagl 100 viagr 100} $loads_x $loads_y
set head_top [expr {$loads_y + 25.0}]
set head_bottom [expr {$loads_y - 25.0}]
foreach {k y} [list 1 $outp_y 2 $outn_y] {
    set x [lindex $load_x $k]
    vwire metal1 $x [expr {$y - 0.2}] $head_top
    via1 $x $y
    via1 $x 3.0
}
foreach head [list $head_top $head_bottom] {
    rect metal1 [expr {[ring $loads_x -4.37] - 0.1}] [expr {$head - 0.5}] [lindex $load_x 0] [expr {$head + 0.5}]
    rect metal1 [lindex $load_x 3] [expr {$head - 0.5}] [expr {[ring $loads_x 4.37] + 0.1}] [expr {$head + 0.5}]
}

# Supply rails along the bottom for the loads and the latch
hwire metal2 3.0 $vdd_x [lindex $load_x 2] 0.5
via1 $vdd_x 3.0
hwire metal2 1.9 $vss_x [ring $loads_x -4.37]
via1 $vss_x 1.9
via1 [ring $loads_x -4.37] 1.9

# Ports on the sides
pin LAD_LO metal1 $ladder_x 0.3
pin LAD_HI metal1 $ladder_x [expr {$height - 0.3}]
pin LAD_MID metal2 0.3 28.0
pin REFN_NARROW metal2 0.3 13.4
pin REFN_WIDE metal2 0.3 16.6
pin REFP_NARROW metal2 0.3 39.4
pin REFP_WIDE metal2 0.3 42.6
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
