#!/usr/bin/env tclsh
# Known answers and bad inputs for the line departure and the injection measure

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set scratch [file join $root build tests line_departure]
file mkdir $scratch
configure -tmpdir $scratch
source [file join $root scripts line_departure.tcl]

# nine points symmetric about zero
set steps {-4 -3 -2 -1 0 1 2 3 4}
set inputs {-0.8 -0.6 -0.4 -0.2 0.0 0.2 0.4 0.6 0.8}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

proc negated {values} {
    lmap value $values {expr {-$value}}
}

proc write_rows {name xs ys} {
    set path [makeFile {} $name]
    set channel [open $path w]
    foreach x $xs y $ys {
        puts $channel "$x $y"
    }
    close $channel
    return $path
}

# run inject.tcl on a file, return {exit code, output}
proc inject_tcl {path} {
    set code [catch {exec tclsh [file join $::root scripts inject.tcl] $path 2>@1} output]
    return [list $code $output]
}

proc inject_lsb {path} {
    lassign [inject_tcl $path] code output
    if {$code != 0} {
        error "inject.tcl failed: $output"
    }
    if {![regexp {^inject_nonlinearity_lsb = (\S+)$} $output -> value]} {
        error "unparsed inject.tcl output: $output"
    }
    return $value
}

# Two outliers at steps -2 and 2, heights a and b: each keeps
# 1 - 1/9 - 4/60 of its own height and takes 1/9 - 4/60 of the other's.
proc two_outliers {a b} {
    set ys [lrepeat 9 0.0]
    lset ys 2 $a
    lset ys 6 $b
    return $ys
}

# known answers of the procs
test straight-line {a straight line departs by nothing} -body {
    set ys [lmap x $steps {expr {3.0 * $x + 1.0}}]
    list [near [line_departure::worst $steps $ys] 0.0] [line_departure::fit $steps $ys]
} -result {1 {3.0 1.0}}

# x^3 on -4..4 fits a slope of 708/60 = 11.8, leaving 64 - 47.2 at the top end
test cubic {x^3 on nine points departs by 16.8 at the top end} -body {
    lassign [line_departure::fit $steps [lmap x $steps {expr {$x ** 3}}]] slope intercept
    list [near $slope 11.8] [near $intercept 0.0] \
        [near [line_departure::worst $steps [lmap x $steps {expr {$x ** 3}}]] 16.8]
} -result {1 1 1}

test cubic-negated {a negated cubic flips the signed figure} -body {
    near [line_departure::worst $steps [lmap x $steps {expr {-$x ** 3}}]] -16.8
} -result 1

test cubic-halved {half the cubic gives half the figure} -body {
    near [line_departure::worst $steps [lmap x $steps {expr {0.5 * $x ** 3}}]] 8.4
} -result 1

test worst-larger-first {outliers of 4 at -2 and -2 at 2 give 4 (0.822222) + 2 (0.044444), above the line on the lower side} -body {
    near [line_departure::worst $steps [two_outliers 4.0 -2.0]] -3.3777778 1e-6
} -result 1

test worst-larger-second {the same outliers in the other order give the same size, above the line on the upper side} -body {
    near [line_departure::worst $steps [two_outliers -2.0 4.0]] 3.3777778 1e-6
} -result 1

test worst-negated {negated outliers give the negated figure} -body {
    near [line_departure::worst $steps [negated [two_outliers 4.0 -2.0]]] 3.3777778 1e-6
} -result 1

# The lower end of a rounded odd curve may be the larger by a few parts in 1e7.
test cubic-uneven-ends {an odd curve with a slightly larger lower end keeps its sign} -body {
    set ys [lmap x $steps {expr {$x ** 3}}]
    lset ys 0 [expr {-64.0 * (1.0 + 3e-7)}]
    near [line_departure::worst $steps $ys] 16.8 1e-5
} -result 1

test middle-outlier {a point above the line in the middle counts as the upper side} -body {
    set ys [lrepeat 9 0.0]
    lset ys 4 9.0
    near [line_departure::worst $steps $ys] 8.0
} -result 1

test point-order {the order in which the points come does not matter} -body {
    set ys [lmap x $steps {expr {$x ** 3}}]
    near [line_departure::worst [lreverse $steps] [lreverse $ys]] 16.8
} -result 1

# bad inputs of the procs
test two-points {two points are no line to depart from} -body {
    line_departure::worst {0 1} {0 1}
} -returnCodes error -result {2 points, a line needs at least three}

test garbled-value {a value that is no number fails} -body {
    line_departure::worst {0 1 2} {0 1.0x 2}
} -returnCodes error -result {y '1.0x' is not a number}

test unequal-lengths {x and y lists of different lengths fail} -body {
    line_departure::fit {0 1 2 3} {0 1 2}
} -returnCodes error -result {4 x values against 3 y values}

test no-range {points at one x fail} -body {
    line_departure::fit {1 1 1} {0 1 2}
} -returnCodes error -result {the x values do not span a range}

test missing-file {a missing file fails} -body {
    line_departure::read_rows [file join $cases no_such_rows.txt]
} -returnCodes error -match glob -result {cannot read *}

test three-columns {a row of three numbers fails} -body {
    line_departure::read_rows [file join $cases inject_three_columns.txt]
} -returnCodes error -match glob -result {*:7: expected two numbers, got *}

test empty-value {a row that lost its value fails} -body {
    line_departure::read_rows [file join $cases inject_empty_value.txt]
} -returnCodes error -match glob -result {*:5: expected two numbers, got '0'}

test empty-file {an empty file fails} -body {
    line_departure::read_rows [makeFile {} empty.txt]
} -returnCodes error -match glob -result {*holds 0 rows, a line needs at least three}

# inject.tcl: differential error of 0.01 vd + 0.01 vd^3 over +-0.8 V departs
# by 0.01 * 0.008 * 16.8 V = 0.86016 LSB at +0.8 V
test inject-cubic {a known cubic error gives its departure in LSB} -body {
    set errors [lmap x $inputs {expr {0.01 * $x + 0.01 * $x ** 3}}]
    near [inject_lsb [write_rows cubic.txt $inputs $errors]] 0.86016 1e-4
} -result 1

test inject-swapped {swapping the sides flips the sign} -body {
    set errors [lmap x $inputs {expr {-0.01 * $x - 0.01 * $x ** 3}}]
    near [inject_lsb [write_rows swapped.txt $inputs $errors]] -0.86016 1e-4
} -result 1

test inject-linear {a linear error reads zero} -body {
    set errors [lmap x $inputs {expr {0.0055 * $x}}]
    near [inject_lsb [write_rows linear.txt $inputs $errors]] 0.0
} -result 1

test inject-five-levels {five levels are too few for a cubic term} -body {
    inject_tcl [file join $cases inject_five_levels.txt]
} -match glob -result {1 {inject.tcl: * holds 5 levels, expected at least 7*}}

test inject-two-levels {two levels fail} -body {
    lindex [inject_tcl [file join $cases inject_two_levels.txt]] 0
} -result 1

test inject-garbled {a garbled number fails} -body {
    inject_tcl [file join $cases inject_garbled.txt]
} -match glob -result {1 {*'-0.00241.38' is not a number*}}

test inject-missing {a missing file fails} -body {
    inject_tcl [file join $cases no_such_inject.txt]
} -match glob -result {1 {inject.tcl: cannot read *}}

# Counts are read before cleanupTests, which clears them.
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
if {$failed > 0 || $skipped > 0} {
    exit 1
}
