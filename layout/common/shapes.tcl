# Drawing shapes shared by the layout scripts, in um on Magic's internal grid.
# Each script sets its own wire widths in the array `width` before drawing wires.

proc um {value} {
    format %.3fum [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer size x y} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pad {layer dx dy x y} {
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# A polyline through the given points, with square ends so that corners join.
proc wire {layer args} {
    set half [expr {$::width($layer) / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Via stack from metal `from` up to metal `to`, metal pads first so the cuts stay on
# top. `h` gives a horizontal metal1 pad under a vertical metal2 wire (as the kit's own
# via1 does), `v` a vertical metal1 strip under a horizontal metal2 track, and `s`
# keeps both pads 0.26 wide for transistor strips 0.44 apart.
proc via {x y from to {shape h}} {
    switch $shape {
        h {lassign {0.16 0.13 0.13 0.16 0.14 0.19} x1 y1 x2 y2 x3 y3}
        v {lassign {0.13 0.16 0.16 0.13 0.19 0.14} x1 y1 x2 y2 x3 y3}
        s {lassign {0.13 0.16 0.13 0.16 0.14 0.19} x1 y1 x2 y2 x3 y3}
        default {error "via shape '$shape' is none of h, v and s"}
    }
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            1 {pad m1 $x1 $y1 $x $y; pad m2 $x2 $y2 $x $y; square via1 0.26 $x $y}
            2 {pad m2 $x3 $y3 $x $y; square m3 0.38 $x $y; square via2 0.28 $x $y}
            3 {square m3 0.5 $x $y; square m4 0.42 $x $y; square via3 0.32 $x $y}
        }
    }
}

# Metal1 over mcon along a tap centreline, horizontal or vertical.
proc tapmetal {x1 y1 x2 y2} {
    rect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    if {$y1 == $y2} {
        rect m1 [expr {$x1 - 0.145}] [expr {$y1 - 0.115}] [expr {$x2 + 0.145}] [expr {$y2 + 0.115}]
    } else {
        rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.145}] [expr {$x2 + 0.115}] [expr {$y2 + 0.145}]
    }
}

# Tap ring on a centreline box, n-tap in its own n-well or p-tap.
proc ring {kind x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    if {$kind eq "n"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        tapmetal $a $b $c $d
    }
}

# A port label on metal, and a plain net label
proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

proc net {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
