# Tests of the highest-clock measurement
package require tcltest
namespace import ::tcltest::*
set scratch [file join [file dirname [file normalize [info script]]] .. build tests fmax]
file mkdir $scratch
configure -tmpdir $scratch
source [file join [file dirname [info script]] .. scripts fmax.tcl]

set cases [file join [file dirname [info script]] cases]
set reference {53 184 315 446 577 707 838 969}

# The reference codes with one code moved by an amount
proc moved {index amount} {
    set codes $::reference
    lset codes $index [expr {[lindex $codes $index] + $amount}]
    return $codes
}

test all-within {every clock within one LSB gives the last clock} {
    fmax::highest [dict create 12 $reference 16 [moved 3 1] 20 [moved 5 -1] 24 $reference]
} {24 {} {}}

test two-off {a code two LSB off ends the climb at the clock before} {
    fmax::highest [dict create 12 $reference 16 $reference 20 [moved 6 2] 24 $reference]
} {16 20 6}

test two-low {a code two LSB low counts as a miss too} {
    fmax::highest [dict create 12 $reference 16 [moved 0 -2] 20 $reference]
} {12 16 0}

test order {clocks given out of order are climbed from the lowest} {
    fmax::highest [dict create 24 [moved 2 3] 12 $reference 20 $reference 16 $reference]
} {20 24 2}

test first-miss {a clock that passes above a miss does not count} {
    fmax::highest [dict create 12 $reference 16 [moved 7 4] 20 $reference]
} {12 16 7}

test failed-run {a run without codes ends the climb with no input named} {
    fmax::highest [dict create 12 $reference 16 $reference 20 {}]
} {16 20 {}}

test no-reference {no codes at the lowest clock is an error} -body {
    fmax::highest [dict create 12 {} 16 $reference]
} -returnCodes error -result {no codes at the reference clock of 12 MHz}

test one-clock {one clock is no climb} -body {
    fmax::highest [dict create 12 $reference]
} -returnCodes error -match glob -result {need at least two clocks*}

test short-run {a run with fewer codes than the reference is an error} -body {
    fmax::highest [dict create 12 $reference 16 [lrange $reference 0 6]]
} -returnCodes error -match glob -result {7 codes at 16 MHz*}

test read-known {a run's codes are read in frame order} -body {
    set path [makeFile {} codes.txt]
    set channel [open $path w]
    puts $channel "# vin_v code"
    foreach code $reference vin {-0.7 0.0006 0.7 -0.0006 -0.7 0.048 0.7 0.05} {
        puts $channel "$vin $code"
    }
    close $channel
    fmax::read_codes $path
} -result $reference

test read-garbled {a garbled codes file fails} -body {
    fmax::read_codes [file join $cases codes_garbled.txt]
} -returnCodes error -match glob -result *

test read-seven {seven conversions fail} -body {
    fmax::read_codes [file join $cases codes_seven.txt]
} -returnCodes error -match glob -result {expected 8 conversions*}

test read-missing {a missing file fails} -body {
    fmax::read_codes [file join $cases no_such_codes.txt]
} -returnCodes error -match glob -result {cannot read*}

test folder {run folders are named as signoff sim names them} {
    file tail [fmax::run_folder out fmax_redundant ss_cold 24]
} {ss_cold_fclk_24000000.0}

# Logic
proc slacks {setup hold violations} {
    dict create setup_slack_ns $setup hold_slack_ns $hold clock_to_port_ns 2.5 route_violations $violations
}

test stated-known {the clock-to-port delay is added to both half-cycles} {
    list [fmax::stated_period 72 2.5] [fmax::stated_period 80 0.0] [fmax::stated_period 32 2.48]
} {18.9 12.5 36.3}

test stated-rounds-up {a period is rounded up to 0.1 ns, never down} {
    fmax::stated_period 40 0.01
} 25.1

test stated-bad {no clock or a negative delay is an error} -body {
    fmax::stated_period 0 2.5
} -returnCodes error -match glob -result {no period*}

test meets {setup, hold and routing must all hold} {
    list [fmax::meets [slacks 0.1 0.2 0]] [fmax::meets [slacks -0.1 0.2 0]] \
        [fmax::meets [slacks 0.1 -0.2 0]] [fmax::meets [slacks 0.1 0.2 3]] [fmax::meets {}]
} {1 0 0 0 0}

test shortest-met {the shortest met period at or above the bound, in any order} {
    set timed [dict create 26 [slacks 0.5 0.2 0] 22.9 [slacks -0.4 0.2 0] 20 [slacks 0.1 0.2 0] \
        25 [slacks 0.1 0.2 0] 24 [slacks -0.2 0.2 0] 23 {}]
    list [fmax::shortest_met 22.9 $timed] [fmax::shortest_met 25 $timed] [fmax::shortest_met 19 $timed]
} {25 25 20}

test shortest-none {no met period at or above the bound gives nothing} {
    fmax::shortest_met 30 [dict create 25 [slacks 0.1 0.2 0] 30 [slacks -0.1 0.2 0]]
} {}

cleanupTests
