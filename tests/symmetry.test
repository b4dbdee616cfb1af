#!/usr/bin/env tclsh
# Known answers and bad inputs for scripts/symmetry.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set script [file join $root scripts symmetry.tcl]
set scratch [file join $root build tests symmetry]
file mkdir $scratch
configure -tmpdir $scratch
source $script

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# a copy of a case with some text replaced
proc variant {case name replacements} {
    set text [string map $replacements [read_case $case]]
    if {$text eq [read_case $case]} {
        error "no replacement applied to $case"
    }
    return [makeFile $text $name]
}

# run symmetry.tcl, return {exit code, output}
proc symmetry_tcl {args} {
    set code [catch {exec tclsh $::script {*}$args 2>@1} output]
    return [list $code $output]
}

# figures of a run as a dictionary
proc figures {args} {
    lassign [symmetry_tcl {*}$args] code output
    if {$code != 0} {
        error "symmetry.tcl failed: $output"
    }
    set result [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(symmetry_pct\w*) = (\S+)$} $line -> name value]} {
            error "unparsed symmetry.tcl line: $line"
        }
        dict set result $name $value
    }
    return $result
}

set known [file join $cases symmetry_known.spice]

# Inputs 12 against 11 fF give 100 / 11.5, preamp outputs 5 against 4.5 fF
# give 50 / 4.75, inner nodes 1 against 1.1 fF give -10 / 1.05.
test known-netlist {a known netlist gives its known imbalances} -body {
    figures $known
} -result {symmetry_pct_input 8.6957 symmetry_pct_preamp 10.5263 symmetry_pct_latch 0.0000 symmetry_pct_inner -9.5238 symmetry_pct_output 0.0000 symmetry_pct 10.5263}

test shared-capacitor {a capacitor between the two nets of a pair counts on both} -body {
    set totals [symmetry::net_totals $known]
    list [near [dict get $totals inp] 12e-15 1e-9] [near [dict get $totals inn] 11e-15 1e-9] \
        [near [dict get $totals out] 3e-15 1e-9] [near [dict get $totals outb] 3e-15 1e-9]
} -result {1 1 1 1}

test only-between {pairs whose only capacitor joins their two nets are balanced} -body {
    set totals [symmetry::net_totals [file join $cases symmetry_between.spice]]
    list [near [dict get $totals inp] 4e-15 1e-9] [near [dict get $totals inn] 4e-15 1e-9] \
        [symmetry::worst [symmetry::imbalances $totals]]
} -result {1 1 0.0}

test larger-on-b {the larger capacitance on the other net flips the sign and keeps the worst} -body {
    set path [variant symmetry_known.spice swapped.spice {"Cw3 pre_p" "Cw3 pre_n" "Cw4 pre_n" "Cw4 pre_p"}]
    set result [figures $path]
    list [dict get $result symmetry_pct_preamp] [dict get $result symmetry_pct]
} -result {-10.5263 10.5263}

test worst-either-sign {the worst is the largest size whatever its sign} -body {
    set path [variant symmetry_known.spice inner_large.spice {"Cw9 xlatch_din vss 1.1f" "Cw9 xlatch_din vss 1.3f"}]
    set result [figures $path]
    list [dict get $result symmetry_pct_inner] [dict get $result symmetry_pct]
} -result {-26.0870 26.0870}

test worst-other-order {the same worst with the larger net on the other side} -body {
    set path [variant symmetry_known.spice inner_large_swapped.spice \
        {"Cw8 xlatch_dip vss 1f" "Cw8 xlatch_dip vss 1.3f" "Cw9 xlatch_din vss 1.1f" "Cw9 xlatch_din vss 1f"}]
    set result [figures $path]
    list [dict get $result symmetry_pct_inner] [dict get $result symmetry_pct]
} -result {26.0870 26.0870}

test continuation {a capacitor line continued on the next line is read} -body {
    set path [variant symmetry_known.spice continued.spice {"Cw3 pre_p vss 5f" "Cw3 pre_p\n+ vss 5f"}]
    dict get [figures $path] symmetry_pct_preamp
} -result 10.5263

test split-net {the pieces of a net split by resistance all count} -body {
    set path [variant symmetry_known.spice split.spice {"Cw6 xlatch_latp vdd 0.5fF" "Cw6 xlatch_latp__1 vdd 0.5fF"}]
    dict get [figures $path] symmetry_pct_latch
} -result 0.0000

test split-net-neighbour {a net whose name only begins like a pair net does not count} -body {
    set path [variant symmetry_known.spice neighbour.spice {"Cw6 xlatch_latp vdd 0.5fF" "Cw6 xlatch_latp_bar vdd 0.5fF"}]
    dict get [figures $path] symmetry_pct_latch
} -result -22.2222

test netlist-from-signoff {with no path the netlist comes from SIGNOFF_NETLIST} -body {
    set ::env(SIGNOFF_NETLIST) $known
    set result [symmetry_tcl]
    unset ::env(SIGNOFF_NETLIST)
    lindex $result 0
} -result 0

# values with SPICE suffixes
test values {capacitances in F, fF and other prefixes} -body {
    lmap text {1.23f 4.5e-16 2p 0.3fF 1F 7 .5f 1e-3p 2MEG} {
        expr {[near [symmetry::value $text] [dict get {
            1.23f 1.23e-15 4.5e-16 4.5e-16 2p 2e-12 0.3fF 0.3e-15 1F 1e-15
            7 7.0 .5f 0.5e-15 1e-3p 1e-15 2MEG 2e6
        } $text] 1e-9]}
    }
} -result {1 1 1 1 1 1 1 1 1}

test value-garbled {a value that is no number fails} -body {
    symmetry::value 1.2.3f
} -returnCodes error -result {capacitance '1.2.3f' is not a number}

test value-unit {a value with an unknown unit fails} -body {
    symmetry::value 3x
} -returnCodes error -result {capacitance '3x' has an unknown unit}

test value-negative {a negative capacitance fails} -body {
    symmetry::value -1f
} -returnCodes error -result {capacitance '-1f' is negative}

# bad inputs
test missing-net {a net of a pair that the netlist lacks fails} -body {
    symmetry_tcl [file join $cases symmetry_missing_net.spice]
} -match glob -result {1 {symmetry.tcl: net xlatch_din of pair inner is not in the netlist*}}

test empty-file {an empty netlist fails} -body {
    symmetry_tcl [file join $cases symmetry_empty.spice]
} -match glob -result {1 {symmetry.tcl: * holds no capacitor*}}

test garbled-file {a garbled capacitance fails} -body {
    symmetry_tcl [file join $cases symmetry_garbled.spice]
} -match glob -result {1 {symmetry.tcl: capacitance '5.0.1f' is not a number*}}

test short-capacitor-line {a capacitor line without its value fails} -body {
    symmetry_tcl [variant symmetry_known.spice short_line.spice {"Cw3 pre_p vss 5f" "Cw3 pre_p vss"}]
} -match glob -result {1 {symmetry.tcl: *expected 'Cname net net value'*}}

test no-capacitor {a netlist without parasitic capacitance fails} -body {
    symmetry_tcl [file join $cases symmetry_no_capacitor.spice]
} -match glob -result {1 {symmetry.tcl: * holds no capacitor*}}

test schematic {a hierarchical schematic has no flat latch nets and fails} -body {
    symmetry_tcl [file join $cases symmetry_schematic.spice]
} -match glob -result {1 {symmetry.tcl: net xlatch_latp of pair latch is not in the netlist*}}

test other-cell {a netlist without the comparator fails} -body {
    symmetry_tcl --cell preamp $known
} -match glob -result {1 {symmetry.tcl: * holds no subcircuit 'preamp'*}}

test missing-file {a missing netlist fails} -body {
    symmetry_tcl [file join $cases no_such_netlist.spice]
} -match glob -result {1 {symmetry.tcl: cannot read *}}

test no-netlist {no path and no SIGNOFF_NETLIST fails} -body {
    set saved [array get ::env SIGNOFF_NETLIST]
    unset -nocomplain ::env(SIGNOFF_NETLIST)
    set result [symmetry_tcl]
    array set ::env $saved
    set result
} -match glob -result {1 {symmetry.tcl: no netlist given and SIGNOFF_NETLIST is not set*}}

# Counts are read before cleanupTests, which clears them.
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
if {$failed > 0 || $skipped > 0} {
    exit 1
}
