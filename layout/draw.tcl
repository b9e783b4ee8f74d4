# Drawing helpers of the slice and core scripts

# Coordinates are in um. The script that sources this file names its cell in drawn_cell.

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
    load $::drawn_cell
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
    load $::drawn_cell
    return [list [expr {[lindex $bounds 2] / 200.0}] [expr {[lindex $bounds 3] / 200.0}]]
}

proc pin {name layer x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $name c $layer
    port make
}

# Join a metal2 lane to a metal3 spine, or a metal1 strip to both
proc spine {x y} {
    kit_via via2 $x $y 0.28
}

proc up {x y} {
    via1 $x $y
    spine $x $y
}
