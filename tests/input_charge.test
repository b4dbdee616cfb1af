#!/usr/bin/env tclsh
# Known answers and bad inputs for scripts/input_charge.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set script [file join $root scripts input_charge.tcl]
set scratch [file join $root build tests input_charge]
file mkdir $scratch
configure -tmpdir $scratch

# the bench's 33 differential inputs
set inputs {}
for {set j -16} {$j <= 16} {incr j} {
    lappend inputs [expr {0.05 * $j}]
}
set capacitance [file join $cases side_capacitance_5p6.txt]

proc near {value expected {tolerance 1e-4}} {
    expr {abs($value - $expected) <= $tolerance * max(1e-3, abs($expected))}
}

proc write_charge {name charges} {
    set path [makeFile {} $name]
    set channel [open $path w]
    foreach vd $::inputs charge $charges {
        puts $channel [format "%g %.9g" $vd $charge]
    }
    close $channel
    return $path
}

# run input_charge.tcl, return {exit code, output}
proc input_charge_tcl {args} {
    set code [catch {exec tclsh $::script {*}$args 2>@1} output]
    return [list $code $output]
}

# departure in LSB and capacitance in fF
proc figures {charge_path {capacitance_path ""}} {
    if {$capacitance_path eq ""} {
        set capacitance_path $::capacitance
    }
    lassign [input_charge_tcl $charge_path $capacitance_path] code output
    if {$code != 0} {
        error "input_charge.tcl failed: $output"
    }
    if {![regexp {^input_charge_departure_lsb = (\S+)\ninput_capacitance_ff = (\S+)$} $output -> departure slope]} {
        error "unparsed input_charge.tcl output: $output"
    }
    return [list $departure $slope]
}

# x^3 on these 33 points fits a slope of 0.4075 and leaves 0.512 - 0.326 =
# 0.186 at the ends, so 10 fC/V^3 departs by 1.86 fC against an LSB of
# 5.6 pF * 1.5625 mV = 8.75 fC, which is 0.212571 LSB
proc cubic_charges {sign} {
    lmap vd $::inputs {expr {$sign * (40e-15 * $vd + 10e-15 * $vd ** 3)}}
}

# known answers
test linear-capacitor {a linear 44 fF reads no departure and its own capacitance} -body {
    lassign [figures [write_charge linear.txt [lmap vd $inputs {expr {44e-15 * $vd}}]]] departure slope
    list [near $departure 0.0] [near $slope 44.0]
} -result {1 1}

test cubic-charge {a known cubic charge departs by its known part of an LSB} -body {
    lassign [figures [write_charge cubic.txt [cubic_charges 1]]] departure slope
    list [near $departure 0.212571] [near $slope 44.075]
} -result {1 1}

test swapped-sides {swapping the sides flips the departure and the slope} -body {
    lassign [figures [write_charge swapped.txt [cubic_charges -1]]] departure slope
    list [near $departure -0.212571] [near $slope -44.075]
} -result {1 1}

test reference-offset {a charge not referred to vd = 0 gives the same figures} -body {
    set charges [lmap charge [cubic_charges 1] {expr {$charge + 3e-15}}]
    lassign [figures [write_charge offset.txt $charges]] departure slope
    list [near $departure 0.212571] [near $slope 44.075]
} -result {1 1}

test folder-default {with no arguments the files are read from SIGNOFF_DIR} -body {
    set folder [file join $scratch folder]
    file mkdir $folder
    file copy -force [write_charge cubic.txt [cubic_charges 1]] [file join $folder charge.txt]
    file copy -force $capacitance [file join $folder side_capacitance.txt]
    set ::env(SIGNOFF_DIR) $folder
    set result [input_charge_tcl]
    unset ::env(SIGNOFF_DIR)
    file delete -force $folder
    set result
} -result {0 {input_charge_departure_lsb = 0.21257
input_capacitance_ff = 44.075}}

# bad inputs
test missing-charge {a missing charge file fails} -body {
    input_charge_tcl [file join $cases no_such_charge.txt] $capacitance
} -match glob -result {1 {input_charge.tcl: cannot read *no_such_charge.txt*}}

test garbled-charge {a garbled charge fails} -body {
    input_charge_tcl [file join $cases charge_garbled.txt] $capacitance
} -match glob -result {1 {*:21: y '8e-1x5' is not a number*}}

test truncated-charge {a curve that stops short of +0.8 V fails} -body {
    input_charge_tcl [file join $cases charge_truncated.txt] $capacitance
} -match glob -result {1 {*spans -0.8 V to 0.3 V, short of +-0.8 V*}}

test missing-capacitance {a missing capacitance file fails} -body {
    input_charge_tcl [write_charge cubic.txt [cubic_charges 1]] [file join $cases no_such_capacitance.txt]
} -match glob -result {1 {input_charge.tcl: cannot read *no_such_capacitance.txt*}}

test garbled-capacitance {a garbled capacitance fails} -body {
    input_charge_tcl [write_charge cubic.txt [cubic_charges 1]] [file join $cases side_capacitance_garbled.txt]
} -match glob -result {1 {*side_capacitance_f '5.6e-1.2' is not a number*}}

test unnamed-capacitance {a capacitance without its name fails} -body {
    input_charge_tcl [write_charge cubic.txt [cubic_charges 1]] [file join $cases side_capacitance_unnamed.txt]
} -match glob -result {1 {*expected 'side_capacitance_f = value'*}}

test zero-capacitance {a zero capacitance fails} -body {
    input_charge_tcl [write_charge cubic.txt [cubic_charges 1]] [file join $cases side_capacitance_zero.txt]
} -match glob -result {1 {*side capacitance must be positive*}}

test one-argument {one file name alone is a usage error} -body {
    lindex [input_charge_tcl [write_charge cubic.txt [cubic_charges 1]]] 0
} -result 1

# Counts are read before cleanupTests, which clears them.
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
if {$failed > 0 || $skipped > 0} {
    exit 1
}
