#!/usr/bin/env tclsh
# Sampling gate injection nonlinearity, inject_nonlinearity_lsb, from the tgate_inject bench's inject.txt

source [file join [file dirname [file normalize [info script]]] line_departure.tcl]

namespace eval inject {
    # a cubic term needs seven levels or more to show beside the linear one
    variable rows_needed 7
}

# Worst signed departure of the differential error from its line, in LSB
proc inject::measure {path} {
    variable rows_needed
    lassign [line_departure::read_rows $path] inputs errors
    if {[llength $inputs] < $rows_needed} {
        error "$path holds [llength $inputs] levels, expected at least $rows_needed"
    }
    return [expr {[line_departure::worst $inputs $errors] / $line_departure::lsb_v}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path [rows::input $argv inject.txt]
    if {[catch {inject::measure $path} result]} {
        puts stderr "inject.tcl: $result"
        exit 1
    }
    puts [format "inject_nonlinearity_lsb = %.5f" $result]
}
