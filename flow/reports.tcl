# Readers of the flow's reports, used by scripts/flow.tcl and tests/flow.test

package require json

namespace eval flow_report {}

# Named figures printed as 'name = number', each exactly once. Tcl would take nan and
# inf as doubles, so a plain decimal is required.
proc flow_report::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} continue
        if {$name ni $names} continue
        if {[dict exists $found $name]} {
            error "figure $name is printed twice"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "figure $name is not a number: $value"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no figure $name"
        }
    }
    return $found
}

# Variables as the flow's print-NAME targets show them, 'NAME: value', each exactly once
# and not empty.
proc flow_report::make_values {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+):\s*(.*?)\s*$} $line -> name value]} continue
        if {$name ni $names} continue
        if {[dict exists $found $name]} {
            error "variable $name is shown twice"
        }
        if {$value eq ""} {
            error "variable $name is empty"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no variable $name"
        }
    }
    return $found
}

# Detailed-route violations, the router's own DRC count plus the nets that its antenna
# check still flags, from the route stage's metrics file.
proc flow_report::route_violations {text} {
    if {[catch {json::json2dict $text} metrics]} {
        error "route metrics are not JSON: $metrics"
    }
    set total 0
    foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        if {![dict exists $metrics $key]} {
            error "route metrics hold no $key"
        }
        set value [dict get $metrics $key]
        if {![string is integer -strict $value] || $value < 0} {
            error "route metric $key is not a count: $value"
        }
        incr total $value
    }
    return $total
}

# Failed checks of a self-checking bench, from its one summary line, either
# 'failures = N' or 'P passed, F failed'.
proc flow_report::bench_failures {text} {
    set counts {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^failures\s*=} $line]} {
            set readable [regexp {^failures\s*=\s*(\d+)$} $line -> value]
        } elseif {[regexp {^\d+ passed,} $line]} {
            set readable [regexp {^\d+ passed, (\d+) failed$} $line -> value]
        } else {
            continue
        }
        if {!$readable} {
            error "bench summary is garbled: $line"
        }
        lappend counts $value
    }
    if {[llength $counts] != 1} {
        error "expected one bench summary, found [llength $counts]"
    }
    return [lindex $counts 0]
}

# The worse of the corners' slacks
proc flow_report::worst_slack {slacks} {
    if {[llength $slacks] == 0} {
        error "no slack to compare"
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# The longer of the corners' delays
proc flow_report::worst_delay {delays} {
    if {[llength $delays] == 0} {
        error "no delay to compare"
    }
    return [tcl::mathfunc::max {*}$delays]
}
