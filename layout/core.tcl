# Quantizer core layout: 16 drawn slices in a column with their tap wires, clock tree,
# bias master, RANGE inverter, input lines, supply straps and decoupling

# Coordinates are in um from the lower left corner of the core. From left to right:
# the tap channel, the clock zone, the slice column and the decoupling. Slice 0, the
# dummy, sits at the bottom on ladder node 0, comparator 15 at the top under a guard row.

set output build/layout
set drawn_cell blotherm
source layout/draw.tcl

gds read $output/slice.gds
load blotherm
snap internal

# Floorplan
set slice_height 56.0
set slice_width 56.7
set pitch 57.0          ;# 1 um gap between slices, so that the dummy's input lines can stop
set column_x 72.0       ;# left edge of the slices
set column_y 36.0       ;# bottom of slice 0, above the bias master and RANGE inverter
set guard 24.0          ;# guard row above comparator 15
set width [expr {$column_x + 84.0}]
set height [expr {$column_y + 15 * $pitch + $slice_height + $guard}]

proc slice_y {s} {
    return [expr {$::column_y + $s * $::pitch}]
}

# Middle of the gap under slice b, where the supply straps land; b = 16 is above slice 15
proc gap_y {b} {
    return [expr {[slice_y $b] - 0.5}]
}

# x of the slice's lines that cross it from bottom to top, as drawn by layout/slice.tcl
proc line_x {name} {
    set lines {ladder 2.8 vss_left 6.0 range_b 11.95 range 12.65 vdd 18.4 shield_p 19.3 vinp 19.9
               shield_n 20.5 vinn 21.1 vss 21.9 nbias 24.5}
    return [expr {$::column_x + [dict get $lines $name]}]
}

proc line_width {name} {
    set widths {ladder 2.0 vss_left 0.8 vdd 1.0 vss 0.8}
    return [expr {[dict exists $widths $name] ? [dict get $widths $name] : 0.4}]
}

# Pins of the slice's left and right edges, y from the slice's bottom
set tap_pin {REFN_NARROW 14.9 REFN_WIDE 18.1 REFP_NARROW 39.4 REFP_WIDE 42.6}
set mid_pin 28.0
set clock_pin 29.85
set q_pin 32.27
set qb_pin 32.87

# Stack vias up to metal5 at one point, from metal1 or from metal2
proc stack {x y {from metal1}} {
    if {$from == "metal1"} {
        via1 $x $y
    }
    kit_via via2 $x $y 0.28
    pad3 $x $y
    kit_via via3 $x $y 0.32
    kit_via via4 $x $y 1.18
}

# A metal3 landing between two vias, as large as metal3's minimum area asks
proc pad3 {x y} {
    rect metal3 [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
}

# Join a metal3 wire to a metal4 track
proc via34 {x y} {
    kit_via via3 $x $y 0.32
}

# The column: every slice upright, the gaps bridged on every line but the dummy's inputs
for {set s 0} {$s < 16} {incr s} {
    box values [internal $column_x] [internal [slice_y $s]] [internal $column_x] [internal [slice_y $s]]
    getcell slice child ll
    if {$s == 0} continue
    foreach name {ladder vss_left range_b range vdd shield_p vinp shield_n vinn vss nbias} {
        if {$s == 1 && ($name == "vinp" || $name == "vinn")} continue
        vwire metal1 [line_x $name] [expr {[slice_y $s] - 1.0}] [slice_y $s] [line_width $name]
    }
}
set top_y [expr {[slice_y 15] + $slice_height}]

# Supply straps on metal5 across the whole core, VSS in the even gaps and VDD in the odd ones.
# The middle gap carries the inputs instead. Each strap lands on the slice's supply lines and
# the clock zone's; the decoupling adds its own landings.
set clock_vss_x [expr {$column_x - 15.0}]
set clock_vdd_x [expr {$column_x - 4.0}]
proc strap_net {b} {
    return [expr {$b % 2 == 0 ? "VSS" : "VDD"}]
}
set straps {}
for {set b 0} {$b <= 16} {incr b} {
    if {$b == 8} continue
    lappend straps $b
    set y [gap_y $b]
    hwire metal5 $y 0 $width 1.6
    if {[strap_net $b] == "VSS"} {
        set points [list [line_x vss_left] [line_x vss] $clock_vss_x]
    } else {
        set points [list [line_x vdd] $clock_vdd_x]
    }
    foreach x $points {
        stack $x $y
    }
    pin [strap_net $b] metal5 0.8 $y
}

# Supply lines of the clock zone, from the bottom strap to the top one
vwire metal1 $clock_vss_x [expr {[gap_y 0] - 0.5}] [expr {[gap_y 16] + 0.5}] 0.8
vwire metal1 $clock_vdd_x [expr {[gap_y 1] - 0.5}] [expr {[gap_y 15] + 0.5}] 0.8

# Slice lines continued into the bottom strap's gap and the guard row
foreach name {vss_left vdd vss} {
    vwire metal1 [line_x $name] [expr {[gap_y 0] - 0.6}] [slice_y 0] [line_width $name]
    vwire metal1 [line_x $name] $top_y [expr {$top_y + $guard - 2.0}] [line_width $name]
}
foreach name {range_b range shield_p vinp shield_n vinn nbias} {
    vwire metal1 [line_x $name] $top_y [expr {$top_y + $guard - 2.0}] [line_width $name]
}

# Guard row: the lines run on, with a VSS plate where the next slice's reference capacitors
# would be and a dummy ladder resistor tied to VSS, so that comparator 15 sees what the others see
set guard_y [expr {$top_y + 1.0}]
rect metal3 [expr {$column_x + 2.04}] [expr {$guard_y + 1.2}] [expr {$column_x + 23.9}] [expr {$guard_y + 21.0}]
device sky130_fd_pr__res_high_po_2p85 {l 0.52 viagr 100} [line_x ladder] [expr {$guard_y + 14.0}]
rect metal1 [expr {[line_x ladder] - 1.405}] [expr {$guard_y + 14.0 - 2.28}] [expr {[line_x vss_left] + 0.4}] [expr {$guard_y + 14.0 + 2.28}]
foreach x [list [line_x vss_left] [line_x vss]] {
    via1 $x [expr {$guard_y + 4.0}]
}
hwire metal2 [expr {$guard_y + 4.0}] [line_x vss_left] [line_x vss]
kit_via via2 [line_x vss] [expr {$guard_y + 4.0}] 0.28
vwire metal3 [line_x vss] [expr {$guard_y + 1.0}] [expr {$guard_y + 4.2}]

# VREFT leaves the ladder's top along metal2 to the left edge, under the guard plate
vwire metal1 [line_x ladder] $top_y [expr {$guard_y + 8.0}] 2.0
via1 [line_x ladder] [expr {$guard_y + 7.0}]
hwire metal2 [expr {$guard_y + 7.0}] 0 [line_x ladder]
pin VREFT metal2 0.3 [expr {$guard_y + 7.0}]

# VREFB runs down the ladder line to the bottom edge
vwire metal1 [line_x ladder] 0 [slice_y 0] 2.0
pin VREFB metal1 [line_x ladder] 0.3

# Tap wires. Every tap that a range mux takes has its own metal3 track in the channel, all of one
# width and pitch; metal2 stubs take the ladder node out of its slice and into the mux's pin.
# Even nodes leave the ladder line 6 um above their slice's bottom, odd ones at the slice's LAD_MID.
proc node_y {n} {
    set s [expr {$n / 2}]
    if {$n % 2 == 0} {
        return [expr {[slice_y $s] + 6.0}]
    }
    return [expr {[slice_y $s] + $::mid_pin}]
}

set wires {}
for {set k 0} {$k < 16} {incr k} {
    if {$k == 0} {
        set nodes [list REFP_WIDE 15 REFP_NARROW 15 REFN_WIDE 17 REFN_NARROW 17]
    } else {
        set nodes [list REFP_WIDE [expr {2 * $k}] REFP_NARROW [expr {8 + $k}] \
                       REFN_WIDE [expr {32 - 2 * $k}] REFN_NARROW [expr {24 - $k}]]
    }
    foreach {name n} $nodes {
        lappend wires [list $n [expr {[slice_y $k] + [dict get $tap_pin $name]}] $column_x]
    }
}
# The dummy's inputs sit on ladder node 16, through a stub under slice 0
set dummy_input_y [expr {[slice_y 0] - 1.7}]
lappend wires [list 16 $dummy_input_y [line_x vinn]]
foreach name {vinp vinn} {
    vwire metal1 [line_x $name] [expr {$dummy_input_y - 0.3}] [slice_y 0]
    via1 [line_x $name] $dummy_input_y
}

# Shortest wires nearest the column
set wires [lsort -command {apply {{a b} {
    set la [expr {abs([node_y [lindex $a 0]] - [lindex $a 1])}]
    set lb [expr {abs([node_y [lindex $b 0]] - [lindex $b 1])}]
    expr {$la < $lb ? -1 : ($la > $lb ? 1 : 0)}
}}} $wires]
set track_pitch 0.8
set track_width 0.3
set channel_right 53.2
set leftmost {}
set index 0
foreach wire $wires {
    lassign $wire n y end_x
    set x [expr {$channel_right - $index * $track_pitch}]
    set source [node_y $n]
    vwire metal3 $x [expr {min($source, $y) - 0.2}] [expr {max($source, $y) + 0.2}] $track_width
    kit_via via2 $x $source 0.28
    kit_via via2 $x $y 0.28
    hwire metal2 $y $x [expr {$end_x + 0.3}]
    if {![dict exists $leftmost $n] || $x < [dict get $leftmost $n]} {
        dict set leftmost $n $x
    }
    incr index
}
dict for {n x} $leftmost {
    set y [node_y $n]
    if {$n % 2 == 0} {
        hwire metal2 $y $x [line_x ladder]
        via1 [line_x ladder] $y
    } else {
        hwire metal2 $y $x [expr {$column_x + 0.5}]
    }
}

# Clock tree: an H-tree over the column. The root drives a trunk whose middle it feeds, whose
# ends feed the middles of two more, whose ends reach the four branch inverters; each branch
# feeds the middle of a leaf wire whose ends feed the middles of two more, whose ends reach
# the slices' clock pins. Every latch clock thus sees the same length of each level.
set trunk1_x [expr {$column_x - 18.0}]
set trunk2_x [expr {$column_x - 16.5}]
set leaf1_x [expr {$column_x - 2.5}]
set leaf2_x [expr {$column_x - 1.0}]

proc clock_y {s} {
    return [expr {[slice_y $s] + $::clock_pin}]
}

# Feed point of the middle of a level: the centre of the pins below it
proc centre {first count} {
    return [expr {([clock_y $first] + [clock_y [expr {$first + $count - 1}]]) / 2.0}]
}

# A vertical metal4 wire fed at its middle by a metal3 jog from x_from
proc level {x y_low y_high x_from y_feed} {
    vwire metal4 $x [expr {$y_low - 0.2}] [expr {$y_high + 0.2}] 0.4
    hwire metal3 $y_feed [expr {min($x, $x_from) - 0.2}] [expr {max($x, $x_from) + 0.2}] 0.4
    via34 $x $y_feed
}

# One inverter of the tree in the clock zone: nfets on the VSS side, pfets on the VDD side.
# n and p list the cells' finger widths; returns the metal3 input and output points.
proc inverter {yc nwidth ncount pwidth pcount} {
    global clock_vss_x clock_vdd_x
    set nfet [make sky130_fd_pr__nfet_01v8 [list w $nwidth l 0.15 viagl 100]]
    set nfet_inner [make sky130_fd_pr__nfet_01v8 [list w $nwidth l 0.15]]
    set pfet [make sky130_fd_pr__pfet_01v8 [list w $pwidth l 0.15]]
    set pfet_outer [make sky130_fd_pr__pfet_01v8 [list w $pwidth l 0.15 viagr 100]]
    set nhalf [half $nfet]
    set phalf [half $pfet]
    set nw [expr {2 * [lindex $nhalf 0]}]
    set pw [expr {2 * [lindex $phalf 0]}]
    set x [expr {$clock_vss_x + 0.9}]
    set sources_n {}
    set sources_p {}
    set drains {}
    for {set i 0} {$i < $ncount} {incr i} {
        set xc [expr {$x + $nw / 2.0}]
        place [expr {$i == 0 ? $nfet : $nfet_inner}] $xc $yc
        lappend sources_n [expr {$xc - 0.22}]
        lappend drains [expr {$xc + 0.22}]
        set x [expr {$x + $nw}]
    }
    set n_right $x
    set x [expr {$x + 0.7}]
    set p_left $x
    for {set i 0} {$i < $pcount} {incr i} {
        set xc [expr {$x + $pw / 2.0}]
        place [expr {$i == $pcount - 1 ? $pfet_outer : $pfet}] $xc $yc
        lappend sources_p [expr {$xc - 0.22}]
        lappend drains [expr {$xc + 0.22}]
        set x [expr {$x + $pw}]
    }
    if {$x > $clock_vdd_x - 0.5} {
        error "inverter reaches the clock zone's VDD line"
    }
    # Gates: each row's top contacts on one metal1 bar, the two bars joined across the gap
    set ngate [expr {$yc + $nwidth / 2.0 + 0.275}]
    set pgate [expr {$yc + $pwidth / 2.0 + 0.32}]
    set n_left [expr {$clock_vss_x + 0.9}]
    rect metal1 [expr {$n_left + $nw / 2.0 - 0.145}] [expr {$ngate - 0.115}] [expr {$n_right - $nw / 2.0 + 0.145}] [expr {$ngate + 0.115}]
    rect metal1 [expr {$p_left + $pw / 2.0 - 0.145}] [expr {$pgate - 0.115}] [expr {$x - $pw / 2.0 + 0.145}] [expr {$pgate + 0.115}]
    foreach y [list [expr {2 * $yc - $ngate}]] {
        rect metal1 [expr {$n_left + $nw / 2.0 - 0.245}] [expr {$y - 0.115}] [expr {$n_right - $nw / 2.0 + 0.245}] [expr {$y + 0.115}]
    }
    foreach y [list [expr {2 * $yc - $pgate}]] {
        rect metal1 [expr {$p_left + $pw / 2.0 - 0.245}] [expr {$y - 0.115}] [expr {$x - $pw / 2.0 + 0.245}] [expr {$y + 0.115}]
    }
    set link [expr {($n_right + $p_left) / 2.0}]
    rect metal1 [expr {$n_right - $nw / 2.0 - 0.145}] [expr {$ngate - 0.115}] [expr {$link + 0.13}] [expr {$ngate + 0.115}]
    rect metal1 [expr {$link - 0.13}] [expr {$ngate - 0.115}] [expr {$link + 0.13}] [expr {$pgate + 0.115}]
    rect metal1 [expr {$link - 0.13}] [expr {$pgate - 0.115}] [expr {$p_left + $pw / 2.0 + 0.145}] [expr {$pgate + 0.115}]
    # Sources to the supply lines and drains together, on metal2 across the strips
    set low [expr {$yc - min($nwidth, $pwidth) / 4.0}]
    set high [expr {$yc + min($nwidth, $pwidth) / 4.0}]
    foreach xs $sources_n {
        via1 $xs $low
    }
    foreach xs $sources_p {
        via1 $xs $low
    }
    foreach xd $drains {
        via1 $xd $high
    }
    via1 $clock_vss_x $low
    via1 $clock_vdd_x $low
    hwire metal2 $low $clock_vss_x [lindex $sources_n end] 0.3
    hwire metal2 $low [lindex $sources_p 0] $clock_vdd_x 0.3
    hwire metal2 $high [lindex $drains 0] [lindex $drains end] 0.3
    # Body ties: the outer rings' metal1 to the lines
    rect metal1 $clock_vss_x [expr {$yc - 1.0}] [expr {$n_left + 0.3}] [expr {$yc + 1.0}]
    rect metal1 [expr {$x - 0.3}] [expr {$yc - 1.0}] $clock_vdd_x [expr {$yc + 1.0}]
    # Input and output up to metal3
    set in_x [expr {$link}]
    via1 $in_x [expr {$pgate + 0.25}]
    rect metal1 [expr {$link - 0.13}] [expr {$pgate}] [expr {$link + 0.13}] [expr {$pgate + 0.43}]
    kit_via via2 $in_x [expr {$pgate + 0.25}] 0.28
    set out_x [expr {[lindex $drains end] + 0.0}]
    kit_via via2 $out_x $high 0.28
    return [list $in_x [expr {$pgate + 0.25}] $out_x $high]
}

# The clock tree's inverters sit in the top 12 um of a slice's height, which no tap stub crosses
proc inverter_y {s} {
    return [expr {[slice_y $s] + 49.5}]
}

# Root at the middle of the column, fed on metal5 from the left edge
set root_feed [centre 0 16]
lassign [inverter [inverter_y 7] 4 2 8 2] in_x in_y out_x out_y
vwire metal3 $out_x [expr {$out_y - 0.2}] [expr {$root_feed + 0.2}] 0.4
level $trunk1_x [centre 0 8] [centre 8 8] $out_x $root_feed
set clk_y [expr {[slice_y 7] + 44.0}]
hwire metal5 $clk_y 0 [expr {$in_x + 0.8}] 1.6
kit_via via4 $in_x $clk_y 1.18
via34 $in_x $clk_y
vwire metal3 $in_x [expr {$clk_y - 0.2}] [expr {$in_y + 0.2}] 0.4
pin CLK metal5 0.8 $clk_y

# Trunk ends to the second level, whose ends reach the branch inputs
foreach half_index {0 1} {
    set first [expr {8 * $half_index}]
    set y [centre $first 8]
    level $trunk2_x [centre $first 4] [centre [expr {$first + 4}] 4] $trunk1_x $y
}
for {set g 0} {$g < 4} {incr g} {
    lassign [inverter [inverter_y [expr {4 * $g + 1}]] 6 2 12 2] in_x in_y out_x out_y
    set feed [centre [expr {4 * $g}] 4]
    hwire metal3 $feed [expr {$trunk2_x - 0.2}] [expr {$in_x + 0.2}] 0.4
    via34 $trunk2_x $feed
    vwire metal3 $in_x [expr {$in_y - 0.2}] [expr {$feed + 0.2}] 0.4
    vwire metal3 $out_x [expr {$out_y - 0.2}] [expr {$feed + 0.2}] 0.4
    level $leaf1_x [centre [expr {4 * $g}] 2] [centre [expr {4 * $g + 2}] 2] $out_x $feed
    foreach pair {0 2} {
        set first [expr {4 * $g + $pair}]
        level $leaf2_x [clock_y $first] [clock_y [expr {$first + 1}]] $leaf1_x [centre $first 2]
        via34 $leaf1_x [centre $first 2]
        foreach s [list $first [expr {$first + 1}]] {
            set y [clock_y $s]
            via34 $leaf2_x $y
            hwire metal3 $y [expr {$leaf2_x - 0.2}] [expr {$column_x - 0.3}] 0.4
            kit_via via2 [expr {$column_x - 0.3}] $y 0.28
            hwire metal2 $y [expr {$column_x - 0.4}] [expr {$column_x + 0.5}] 0.3
        }
    }
}
foreach half_index {0 1} {
    via34 $trunk2_x [centre [expr {8 * $half_index}] 8]
    via34 $trunk1_x [centre [expr {8 * $half_index}] 8]
}

# Inputs: VINP and VINN on metal5 from the left edge at the middle of the column, down beside
# the slices' NBIAS line and along metal2 onto their lines, each in the band of one gap's edge
set middle [gap_y 8]
foreach {name line drop y} [list VINP vinp 27.0 [expr {$middle - 1.7}] VINN vinn 29.0 [expr {$middle + 1.7}]] {
    set x [expr {$column_x + $drop}]
    hwire metal5 $y 0 [expr {$x + 0.8}] 1.6
    kit_via via4 $x $y 1.18
    kit_via via3 $x $y 0.32
    pad3 $x $y
    kit_via via2 $x $y 0.28
    hwire metal2 $y [line_x $line] $x 0.3
    via1 [line_x $line] $y
    pin $name metal5 0.8 $y
}

# Bottom strip: the RANGE inverter in the clock zone's column, the bias master beside the
# slices' NBIAS line, and its decoupling capacitor
vwire metal1 $clock_vss_x [expr {[slice_y 0] - 22.0}] [expr {[gap_y 0] + 0.5}] 0.8
vwire metal1 $clock_vdd_x [expr {[slice_y 0] - 22.0}] [expr {[gap_y 1] - 0.5}] 0.8
stack $clock_vdd_x [gap_y 1]
lassign [inverter [expr {[slice_y 0] - 12.0}] 4 1 8 1] in_x in_y out_x out_y
set range_y [expr {[slice_y 0] - 2.4}]
set range_b_y [expr {[slice_y 0] - 3.4}]
vwire metal1 [line_x range] [expr {$range_y - 0.2}] [slice_y 0]
vwire metal1 [line_x range_b] [expr {$range_b_y - 0.2}] [slice_y 0]
vwire metal3 $in_x 0 [expr {$range_y + 0.2}] 0.4
hwire metal3 $range_y [expr {$in_x - 0.2}] [line_x range] 0.4
up [line_x range] $range_y
vwire metal3 $out_x [expr {$out_y - 0.2}] [expr {$range_b_y + 0.2}] 0.4
hwire metal3 $range_b_y [expr {$out_x - 0.2}] [line_x range_b] 0.4
up [line_x range_b] $range_b_y
pin RANGE metal3 $in_x 0.3

# Bias master: a diode of a quarter of a tail, gate and drain on NBIAS, which is IBIAS
set bias_x [expr {$column_x + 26.6}]
set bias_y [expr {[slice_y 0] - 8.0}]
device sky130_fd_pr__nfet_01v8 {w 2 l 0.5 viagl 100} $bias_x $bias_y
vwire metal1 [line_x nbias] 0 [slice_y 0]
vwire metal1 [line_x vss] [expr {$bias_y - 1.0}] [slice_y 0] 0.8
# drain strip to the top gate contact
rect metal1 [expr {$bias_x + 0.0}] [expr {$bias_y + 1.16}] [expr {$bias_x + 0.51}] [expr {$bias_y + 1.39}]
rect metal1 [expr {$bias_x + 0.28}] [expr {$bias_y + 0.9}] [expr {$bias_x + 0.51}] [expr {$bias_y + 1.39}]
# source strip to the ring's metal1
rect metal1 [expr {$bias_x - 1.05}] [expr {$bias_y - 0.5}] [expr {$bias_x - 0.28}] [expr {$bias_y + 0.5}]
via1 [expr {$bias_x + 0.395}] [expr {$bias_y + 0.3}]
via1 [line_x nbias] [expr {$bias_y + 0.3}]
hwire metal2 [expr {$bias_y + 0.3}] [line_x nbias] [expr {$bias_x + 0.395}] 0.3
via1 [expr {$bias_x - 0.395}] [expr {$bias_y - 0.4}]
via1 [line_x vss] [expr {$bias_y - 0.4}]
hwire metal2 [expr {$bias_y - 0.4}] [line_x vss] [expr {$bias_x - 0.395}] 0.3
pin IBIAS metal1 [line_x nbias] 0.3

# 0.81 pF of MIM on NBIAS: top plate to the line, bottom plate up to the first VSS strap
set mim_x [expr {$column_x + 40.0}]
set mim_y 12.0
device sky130_fd_pr__cap_mim_m3_1 {w 20 l 20} $mim_x $mim_y
hwire metal4 $mim_y [line_x nbias] [expr {$mim_x - 9.0}] 0.6
via1 [line_x nbias] $mim_y
kit_via via2 [line_x nbias] $mim_y 0.28
pad3 [line_x nbias] $mim_y
kit_via via3 [line_x nbias] $mim_y 0.32
set plate_x [expr {$mim_x + 10.67}]
vwire metal4 $plate_x [expr {$mim_y + 9.0}] [expr {[gap_y 0] + 0.59}] 0.48
kit_via via4 $plate_x [gap_y 0] 1.18

# Supply decoupling: 32 nfet gates of 100 x 4 um in four columns right of the slices, gates
# on VDD through metal2 down each column, channel and ring on VSS through the rings' metal1
set decap_x0 [expr {$column_x + 58.5}]
set decap_rows 8
set decap [make sky130_fd_pr__nfet_01v8 {w 100 l 4 viagl 100 viagr 100}]
set decap_size [half $decap]
set decap_w [expr {2 * [lindex $decap_size 0]}]
set decap_h [expr {2 * [lindex $decap_size 1]}]
set decap_y0 [expr {($height - $decap_rows * $decap_h) / 2.0}]
set decap_y1 [expr {$decap_y0 + $decap_rows * $decap_h}]
for {set c 0} {$c < 4} {incr c} {
    set x [expr {$decap_x0 + ($c + 0.5) * $decap_w}]
    for {set r 0} {$r < $decap_rows} {incr r} {
        set y [expr {$decap_y0 + ($r + 0.5) * $decap_h}]
        place $decap $x $y
        # both diffusion strips onto the ring, whose sides run on unbroken from cell to cell
        foreach side {-1 1} {
            set edge [expr {$x + $side * $decap_w / 2.0}]
            set inner [expr {$x + $side * 2.45}]
            rect metal1 [expr {min($edge, $inner)}] [expr {$y - $decap_h / 2.0}] [expr {max($edge, $inner)}] [expr {$y + $decap_h / 2.0}]
        }
        rect metal1 [expr {$x - $decap_w / 2.0}] [expr {$y - 50.0}] [expr {$x - 2.03}] [expr {$y + 50.0}]
        rect metal1 [expr {$x + 2.03}] [expr {$y - 50.0}] [expr {$x + $decap_w / 2.0}] [expr {$y + 50.0}]
        foreach side {-1 1} {
            via1 $x [expr {$y + $side * 50.275}]
        }
    }
    vwire metal2 $x $decap_y0 $decap_y1 0.4
    foreach b $straps {
        set y [gap_y $b]
        if {$y < $decap_y0 + 1.0 || $y > $decap_y1 - 1.0} continue
        if {[strap_net $b] == "VDD"} {
            stack $x $y metal2
        } else {
            stack [expr {$x - $decap_w / 2.0}] $y
            if {$c == 3} {
                stack [expr {$x + $decap_w / 2.0}] $y
            }
        }
    }
}

# Outputs: each comparator's rails on metal3 to the right edge, which faces the encoder
for {set s 1} {$s < 16} {incr s} {
    set y [slice_y $s]
    set q_x [expr {$column_x + 57.4}]
    set qb_x [expr {$column_x + 58.2}]
    hwire metal2 [expr {$y + $q_pin}] [expr {$column_x + $slice_width - 0.3}] $q_x 0.3
    kit_via via2 $q_x [expr {$y + $q_pin}] 0.28
    vwire metal3 $q_x [expr {$y + 31.6 - 0.15}] [expr {$y + $q_pin + 0.15}] 0.38
    hwire metal3 [expr {$y + 31.6}] [expr {$q_x - 0.19}] $width 0.3
    hwire metal2 [expr {$y + $qb_pin}] [expr {$column_x + $slice_width - 0.3}] $qb_x 0.3
    kit_via via2 $qb_x [expr {$y + $qb_pin}] 0.28
    vwire metal3 $qb_x [expr {$y + $qb_pin - 0.15}] [expr {$y + 33.5 + 0.15}] 0.38
    hwire metal3 [expr {$y + 33.5}] [expr {$qb_x - 0.19}] $width 0.3
    pin T$s metal3 [expr {$width - 0.3}] [expr {$y + 31.6}]
    pin TB$s metal3 [expr {$width - 0.3}] [expr {$y + 33.5}]
}

# Write the layout
load blotherm
select top cell
gds write $output/blotherm.gds
puts "blotherm: [format %.1f $width] x [format %.1f $height] um written to $output/blotherm.gds"
quit -noprompt
