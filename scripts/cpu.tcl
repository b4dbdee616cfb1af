# CPU seconds of this process and the children it has waited for, from /proc

source [file join [file dirname [file normalize [info script]]] blocks.tcl]

namespace eval cpu {
    variable ticks_per_second {}
}

proc cpu::ticks_per_second {} {
    variable ticks_per_second
    if {$ticks_per_second eq ""} {
        set ticks_per_second [string trim [exec getconf CLK_TCK]]
        if {![string is integer -strict $ticks_per_second] || $ticks_per_second <= 0} {
            error "getconf CLK_TCK gave '$ticks_per_second'"
        }
    }
    return $ticks_per_second
}

# Fields of a /proc/PID/stat line after the command name, which may hold spaces, so
# field 3 of stat(5) comes first
proc cpu::fields {text} {
    set close [string last ")" $text]
    if {$close < 0 || [string first "(" $text] < 0} {
        error "unparsed stat line '$text'"
    }
    set fields [string trim [string range $text [expr {$close + 1}] end]]
    if {[llength $fields] < 20} {
        error "stat line with [llength $fields] fields after the name"
    }
    foreach index {1 11 12 13 14} {
        if {![string is integer -strict [lindex $fields $index]]} {
            error "stat field [expr {$index + 3}] is '[lindex $fields $index]'"
        }
    }
    return $fields
}

# User and system seconds of a stat line, its own and those of the children it has
# waited for
proc cpu::from_stat {text} {
    set fields [fields $text]
    set ticks 0
    foreach index {11 12 13 14} {
        incr ticks [lindex $fields $index]
    }
    return [expr {double($ticks) / [ticks_per_second]}]
}

proc cpu::stat {pid} {
    return [blocks::slurp /proc/$pid/stat]
}

# This process with every child that it has waited for
proc cpu::seconds {} {
    return [from_stat [stat [pid]]]
}
