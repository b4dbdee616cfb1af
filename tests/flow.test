# Tests of the readers in flow/reports.tcl

package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow reports.tcl]

proc case {name} {
    set channel [open [file join $::root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Route metrics
# The per-iteration counts and the pins are there to be ignored, and the antenna count
# is written twice, the final check last.
test route-known {final DRC count plus the last antenna count} -body {
    flow_report::route_violations [case flow_route_metrics.txt]
} -result 5

test route-no-antenna {metrics without the antenna count fail} -body {
    flow_report::route_violations [case flow_route_no_antenna.txt]
} -returnCodes error -match glob -result {*hold no detailedroute__antenna__violating__nets*}

test route-truncated {truncated metrics fail} -body {
    flow_report::route_violations [case flow_route_truncated.txt]
} -returnCodes error -match glob -result {*not JSON*}

test route-unchecked {a count of -1 from a skipped check fails} -body {
    flow_report::route_violations [case flow_route_unchecked.txt]
} -returnCodes error -match glob -result {*not a count*}

test route-empty {an empty file fails} -body {
    flow_report::route_violations ""
} -returnCodes error -match glob -result {*not JSON*}

# Timing figures of one corner
set timing_names {setup_slack_ns hold_slack_ns slew_violations capacitance_violations clock_to_port_ns}

test timing-known {every figure with its sign, and nothing else} -body {
    flow_report::figures [case flow_timing_clock_to_port.txt] $timing_names
} -result {setup_slack_ns 1.6001 hold_slack_ns -0.0323 slew_violations 0 capacitance_violations 2 clock_to_port_ns 2.5169}

test timing-no-delay {a report without the clock-to-port delay fails} -body {
    flow_report::figures [case flow_timing_corner.txt] $timing_names
} -returnCodes error -result {no figure clock_to_port_ns}

test timing-no-hold {a missing figure fails} -body {
    flow_report::figures [case flow_timing_no_hold.txt] $timing_names
} -returnCodes error -result {no figure hold_slack_ns}

test timing-garbled {nan is no figure} -body {
    flow_report::figures [case flow_timing_garbled.txt] $timing_names
} -returnCodes error -result {figure hold_slack_ns is not a number: -nan}

test timing-twice {a figure printed twice fails} -body {
    flow_report::figures [case flow_timing_twice.txt] $timing_names
} -returnCodes error -result {figure setup_slack_ns is printed twice}

# Worse corner
test worst-first {the lower slack wins when it comes first} -body {
    flow_report::worst_slack {-0.2 0.5}
} -result -0.2

test worst-last {the lower slack wins when it comes last} -body {
    flow_report::worst_slack {1.6 0.7 3.3 0.27}
} -result 0.27

test worst-none {no corner fails} -body {
    flow_report::worst_slack {}
} -returnCodes error -result {no slack to compare}

# Longer delay
test delay-first {the longer delay wins when it comes first} -body {
    flow_report::worst_delay {2.52 1.34}
} -result 2.52

test delay-last {the longer delay wins when it comes last} -body {
    flow_report::worst_delay {0.75 2.34 0.81 2.52}
} -result 2.52

test delay-none {no corner fails} -body {
    flow_report::worst_delay {}
} -returnCodes error -result {no delay to compare}

# Clock-to-port reader in openroad
# Two registers drive ports a and b through buffers, with assigned delays and no wires,
# so the latest arrival is the sum of the larger pair. Port a is read at the falling
# edge, which must not move its arrival.
proc clock_to_port_case {delays ports} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set ::env(NECSAR_DELAYS) $delays
    set ::env(NECSAR_PORTS) $ports
    set output [exec openroad -no_init -threads 1 -exit [file join $::root tests cases flow_clock_to_port.tcl] 2>@1]
    set lines [regexp -all -inline -line {^(?:clock_to_port_ns = .*|error: .*)$} $output]
    if {[llength $lines] != 1} {
        error "expected one result line, got: $output"
    }
    return [lindex $lines 0]
}

test clock-to-port-first {the first port's path is the longer} -body {
    clock_to_port_case {1.5 0.5 1.0 0.25} {a b}
} -result {clock_to_port_ns = 2.0000}

test clock-to-port-last {the last port's path is the longer} -body {
    clock_to_port_case {1.5 0.5 3.0 0.25} {a b}
} -result {clock_to_port_ns = 3.2500}

test clock-to-port-untimed {a port without a timed path fails} -body {
    clock_to_port_case {1.5 0.5 3.0 0.25} {a b c}
} -result {error: output c has no timed path}

# Bench summaries
test bench-rtl {the failed count of 'P passed, F failed'} -body {
    flow_report::bench_failures [case flow_bench_rtl.txt]
} -result 2

test bench-model {the count of 'failures = N'} -body {
    flow_report::bench_failures [case flow_bench_model.txt]
} -result 7

test bench-no-summary {a bench that stopped before its summary fails} -body {
    flow_report::bench_failures [case flow_bench_no_summary.txt]
} -returnCodes error -result {expected one bench summary, found 0}

test bench-garbled {a summary with a fractional count fails} -body {
    flow_report::bench_failures [case flow_bench_garbled.txt]
} -returnCodes error -match glob -result {bench summary is garbled: *}

test bench-two {two summaries fail} -body {
    flow_report::bench_failures [case flow_bench_two.txt]
} -returnCodes error -result {expected one bench summary, found 2}

# Flow variables
test make-known {a list value and a path} -body {
    flow_report::make_values [case flow_make_corners.txt] {CORNERS SLOW_COLD_LIB_FILES}
} -result {CORNERS {slow_cold slow_hot fast_cold fast_hot} SLOW_COLD_LIB_FILES /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib}

test make-empty {an empty variable fails} -body {
    flow_report::make_values [case flow_make_corners.txt] {CORNERS FAST_HOT_LIB_FILES}
} -returnCodes error -result {variable FAST_HOT_LIB_FILES is empty}

test make-missing {a variable that is not shown fails} -body {
    flow_report::make_values [case flow_make_corners.txt] {CORNERS FAST_COLD_LIB_FILES}
} -returnCodes error -result {no variable FAST_COLD_LIB_FILES}

set failures $::tcltest::numTests(Failed)
cleanupTests
if {$failures > 0} {
    exit 1
}
