# Least-squares linearity of the eight-input conversion
#
# Reads "vin_v code" rows from codes.txt in $SIGNOFF_DIR (or the file named
# on the command line) and prints inl_lsb, the worst code distance from the
# least-squares line, and gain_lsb, the line's slope in codes per 1.5625 mV.

source [file join [file dirname [file normalize [info script]]] rows.tcl]

namespace eval inl {
    variable lsb_v [expr {1.6 / 1024.0}]
    variable rows_expected 8
}

proc inl::read_rows {path} {
    set rows {}
    foreach row [rows::read $path "'vin_v code'"] {
        lassign $row number vin code
        if {![string is double -strict $vin]} {
            error "$path:$number: input '$vin' is not a number"
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            error "$path:$number: code '$code' is not a 10-bit code"
        }
        lappend rows [list [expr {double($vin)}] $code]
    }
    return $rows
}

# Slope, intercept and worst residual of code against input in LSB
proc inl::fit {rows} {
    variable lsb_v
    set n [llength $rows]
    if {$n < 3} {
        error "need at least three conversions, got $n"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach row $rows {
        lassign $row vin code
        set sum_x [expr {$sum_x + $vin / $lsb_v}]
        set sum_y [expr {$sum_y + $code}]
    }
    set mean_x [expr {$sum_x / $n}]
    set mean_y [expr {$sum_y / $n}]

    set sxx 0.0
    set sxy 0.0
    foreach row $rows {
        lassign $row vin code
        set dx [expr {$vin / $lsb_v - $mean_x}]
        set sxx [expr {$sxx + $dx * $dx}]
        set sxy [expr {$sxy + $dx * ($code - $mean_y)}]
    }
    if {$sxx <= 0.0} {
        error "the inputs do not span a range"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]

    set worst 0.0
    foreach row $rows {
        lassign $row vin code
        set residual [expr {abs($code - ($intercept + $slope * $vin / $lsb_v))}]
        if {$residual > $worst} {
            set worst $residual
        }
    }
    return [list $slope $intercept $worst]
}

# A flat or falling line is no conversion, so it gets no linearity figure.
proc inl::measure {path} {
    variable rows_expected
    set rows [read_rows $path]
    if {[llength $rows] != $rows_expected} {
        error "expected $rows_expected conversions in $path, got [llength $rows]"
    }
    lassign [fit $rows] slope intercept worst
    if {$slope <= 0.0} {
        error [format "codes do not rise with the input (slope %.4f codes/LSB)" $slope]
    }
    return [list $worst $slope]
}

if {[info script] eq $::argv0} {
    set path [rows::input $::argv codes.txt]
    if {[catch {inl::measure $path} result]} {
        puts stderr "inl: $result"
        exit 1
    }
    lassign $result worst slope
    puts [format "inl_lsb = %.4f" $worst]
    puts [format "gain_lsb = %.5f" $slope]
}
