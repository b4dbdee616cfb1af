# Least-squares line through a curve and its worst signed departure from it

source [file join [file dirname [file normalize [info script]]] rows.tcl]

namespace eval line_departure {
    # differential input of one code, in volts
    variable lsb_v [expr {1.6 / 1024.0}]
}

proc line_departure::number {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "$what '$value' is not a number"
    }
    return [expr {double($value)}]
}

# Two-column rows "x y" of a file, as two lists
proc line_departure::read_rows {path} {
    set xs {}
    set ys {}
    foreach row [rows::read $path "two numbers"] {
        lassign $row number x y
        lappend xs [number $x "$path:$number: x"]
        lappend ys [number $y "$path:$number: y"]
    }
    if {[llength $xs] < 3} {
        error "$path holds [llength $xs] rows, a line needs at least three"
    }
    return [list $xs $ys]
}

# Slope and intercept of the least-squares line of ys against xs
proc line_departure::fit {xs ys} {
    set n [llength $xs]
    if {$n != [llength $ys]} {
        error "[llength $xs] x values against [llength $ys] y values"
    }
    if {$n < 3} {
        error "$n points, a line needs at least three"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + [number $x x]}]
        set sum_y [expr {$sum_y + [number $y y]}]
    }
    set mean_x [expr {$sum_x / $n}]
    set mean_y [expr {$sum_y / $n}]

    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set dx [expr {$x - $mean_x}]
        set sxx [expr {$sxx + $dx * $dx}]
        set sxy [expr {$sxy + $dx * ($y - $mean_y)}]
    }
    if {$sxx <= 0.0} {
        error "the x values do not span a range"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# Residuals y - line, in the order of the points
proc line_departure::residuals {xs ys} {
    lassign [fit $xs $ys] slope intercept
    set result {}
    foreach x $xs y $ys {
        lappend result [expr {$y - ($intercept + $slope * $x)}]
    }
    return $result
}

# The residual of largest magnitude, signed so that a positive figure lies
# above the line on the upper half of the x range or below it on the lower
# half. A rising curve that steepens towards its ends then reads positive at
# its ends. An odd curve has equal and opposite residuals at x and -x, and
# both give the same figure this way. Magnitudes within a part in 1e6 count
# as equal, and the point at the highest x wins.
proc line_departure::worst {xs ys} {
    set values [residuals $xs $ys]
    set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set largest 0.0
    foreach value $values {
        if {abs($value) > $largest} {
            set largest [expr {abs($value)}]
        }
    }
    set worst 0.0
    set worst_x ""
    foreach x $xs value $values {
        if {abs($value) < $largest * (1.0 - 1e-6)} {
            continue
        }
        if {$worst_x eq "" || $x > $worst_x} {
            set worst [expr {$x < $middle ? -$value : $value}]
            set worst_x $x
        }
    }
    return $worst
}
