#!/usr/bin/env tclsh
# Comparator input charge nonlinearity and capacitance from the input_charge bench's charge.txt

source [file join [file dirname [file normalize [info script]]] line_departure.tcl]

namespace eval input_charge {
    variable rows_needed 7
    variable range_v 0.8
}

# One side's capacitance in farads from a "side_capacitance_f = value" file
proc input_charge::read_capacitance {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [string trim [read $channel]]
    close $channel
    if {![regexp {^side_capacitance_f\s*=\s*(\S+)$} $text -> value]} {
        error "$path: expected 'side_capacitance_f = value', got '$text'"
    }
    set value [line_departure::number $value "$path: side_capacitance_f"]
    if {$value <= 0.0} {
        error "$path: side capacitance must be positive, read $value"
    }
    return $value
}

# Worst signed departure of Qp - Qn from its line in LSB of differential
# charge (one side's capacitance times 1.5625 mV), and the line's slope in fF
proc input_charge::measure {charge_path capacitance_path} {
    variable rows_needed
    variable range_v
    lassign [line_departure::read_rows $charge_path] inputs charges
    if {[llength $inputs] < $rows_needed} {
        error "$charge_path holds [llength $inputs] points, expected at least $rows_needed"
    }
    set sorted [lsort -real $inputs]
    if {[lindex $sorted 0] > -$range_v + 1e-6 || [lindex $sorted end] < $range_v - 1e-6} {
        error "$charge_path spans [lindex $sorted 0] V to [lindex $sorted end] V, short of +-$range_v V"
    }
    set capacitance [read_capacitance $capacitance_path]

    set lsb_charge [expr {$capacitance * $line_departure::lsb_v}]
    set departure [expr {[line_departure::worst $inputs $charges] / $lsb_charge}]
    set slope [lindex [line_departure::fit $inputs $charges] 0]
    return [list $departure [expr {$slope * 1e15}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 2} {
        lassign $argv charge_path capacitance_path
    } elseif {[llength $argv] == 0} {
        set folder .
        if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
            set folder $::env(SIGNOFF_DIR)
        }
        set charge_path [file join $folder charge.txt]
        set capacitance_path [file join $folder side_capacitance.txt]
    } else {
        puts stderr "usage: input_charge.tcl ?charge.txt side_capacitance.txt?"
        exit 1
    }
    if {[catch {input_charge::measure $charge_path $capacitance_path} result]} {
        puts stderr "input_charge.tcl: $result"
        exit 1
    }
    lassign $result departure capacitance
    puts [format "input_charge_departure_lsb = %.5f" $departure]
    puts [format "input_capacitance_ff = %.3f" $capacitance]
}
