#!/usr/bin/env tclsh
# Capacitance imbalance of the comparator's differential net pairs in an extracted netlist

namespace eval symmetry {
    # Pair name, then the nets of its two sides as the flat extraction names them.
    variable pairs {
        input   inp          inn
        preamp  pre_p        pre_n
        latch   xlatch_latp  xlatch_latn
        inner   xlatch_dip   xlatch_din
        output  out          outb
    }

    variable suffixes {
        meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18
    }
}

# A SPICE value such as 1.23f, 4.5e-16, 2p or 0.3fF, in farads. A bare f is
# femto, as in SPICE, never farad.
proc symmetry::value {text} {
    variable suffixes
    set lower [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $lower -> number unit]} {
        error "capacitance '$text' is not a number"
    }
    set scale ""
    if {$unit eq ""} {
        set scale 1.0
    }
    foreach {suffix factor} $suffixes {
        if {$scale ne ""} {
            break
        }
        if {$unit eq $suffix || $unit eq "${suffix}f"} {
            set scale $factor
        }
    }
    if {$scale eq ""} {
        error "capacitance '$text' has an unknown unit"
    }
    set result [expr {double($number) * $scale}]
    if {$result < 0.0} {
        error "capacitance '$text' is negative"
    }
    return $result
}

# Statements of a netlist, continuations joined and comments dropped
proc symmetry::statements {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "continuation line before any statement: '$line'"
            }
            lset result end [concat [lindex $result end] [regexp -all -inline {\S+} [string range $line 1 end]]]
            continue
        }
        lappend result [regexp -all -inline {\S+} $line]
    }
    return $result
}

# The statements of one subcircuit with its ports first, or of the whole
# file when it holds no subcircuit at all
proc symmetry::cell_body {statements cell path} {
    set ports {}
    set body {}
    set inside 0
    set found 0
    set any_subcircuit 0
    foreach fields $statements {
        set word [string tolower [lindex $fields 0]]
        if {$word eq ".subckt"} {
            set any_subcircuit 1
            if {[string equal -nocase [lindex $fields 1] $cell]} {
                set inside 1
                set found 1
                set ports [lrange $fields 2 end]
            }
            continue
        }
        if {$word eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside || ($cell eq "")} {
            lappend body $fields
        }
    }
    if {!$any_subcircuit} {
        return [list {} [lsearch -all -inline -not -glob $statements .*]]
    }
    if {$cell eq "" || !$found} {
        error "$path holds no subcircuit '$cell'"
    }
    return [list $ports $body]
}

# Total capacitance of every net of one cell, as a dictionary of lower-case
# net name to farads. A capacitor between two nets counts on both. Nets that
# only ports or devices name are listed with nothing, so that a pair can
# tell a net with no capacitance from a net that is not there.
proc symmetry::net_totals {path {cell comparator}} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    lassign [cell_body [statements $text] $cell $path] ports body

    set totals [dict create]
    foreach port $ports {
        dict set totals [string tolower $port] 0.0
    }
    set capacitors 0
    foreach fields $body {
        set kind [string tolower [string index [lindex $fields 0] 0]]
        switch -- $kind {
            c {
                if {[llength $fields] != 4} {
                    error "$path: expected 'Cname net net value', got '$fields'"
                }
                lassign $fields name net_a net_b text
                set farads [value $text]
                foreach net [list [string tolower $net_a] [string tolower $net_b]] {
                    dict set totals $net [expr {[dict exists $totals $net] ? [dict get $totals $net] + $farads : $farads}]
                }
                incr capacitors
                continue
            }
            x {
                # nets up to the subcircuit name, which comes before the first parameter
                set nets {}
                foreach field [lrange $fields 1 end] {
                    if {[string first = $field] >= 0} {
                        break
                    }
                    lappend nets $field
                }
                set nets [lrange $nets 0 end-1]
            }
            m {
                set nets [lrange $fields 1 4]
            }
            r - l - d - v - i {
                set nets [lrange $fields 1 2]
            }
            default {
                set nets {}
            }
        }
        foreach net $nets {
            set net [string tolower $net]
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
            }
        }
    }
    if {$capacitors == 0} {
        error "$path holds no capacitor"
    }
    return $totals
}

# One net's capacitance. A resistive extraction splits a net into NET and
# NET__1, NET__2 and so on, and every piece counts.
proc symmetry::net_total {totals net pair} {
    set net [string tolower $net]
    if {![dict exists $totals $net]} {
        error "net $net of pair $pair is not in the netlist"
    }
    set sum 0.0
    dict for {name farads} $totals {
        if {$name eq $net || [string match "${net}__*" $name]} {
            set sum [expr {$sum + $farads}]
        }
    }
    return $sum
}

# Signed imbalance of each pair in percent, as a list of name and value
proc symmetry::imbalances {totals {pairs ""}} {
    if {$pairs eq ""} {
        set pairs $symmetry::pairs
    }
    set result {}
    foreach {name net_a net_b} $pairs {
        set a [net_total $totals $net_a $name]
        set b [net_total $totals $net_b $name]
        if {$a + $b <= 0.0} {
            error "nets $net_a and $net_b of pair $name carry no capacitance"
        }
        lappend result $name [expr {100.0 * ($a - $b) / (($a + $b) / 2.0)}]
    }
    return $result
}

# The pair of largest absolute imbalance
proc symmetry::worst {imbalances} {
    set worst 0.0
    foreach {name value} $imbalances {
        if {abs($value) > $worst} {
            set worst [expr {abs($value)}]
        }
    }
    return $worst
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set cell comparator
    set path ""
    set verbose 0
    set arguments $argv
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            --cell {
                set arguments [lassign $arguments cell]
            }
            --verbose {
                set verbose 1
            }
            default {
                if {$path ne "" || [string index $argument 0] eq "-"} {
                    puts stderr "usage: symmetry.tcl ?--cell NAME? ?--verbose? ?NETLIST?"
                    exit 1
                }
                set path $argument
            }
        }
    }
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_NETLIST)] || $::env(SIGNOFF_NETLIST) eq ""} {
            puts stderr "symmetry.tcl: no netlist given and SIGNOFF_NETLIST is not set"
            exit 1
        }
        set path $::env(SIGNOFF_NETLIST)
    }

    if {[catch {
        set totals [symmetry::net_totals $path $cell]
        set imbalances [symmetry::imbalances $totals]
    } message]} {
        puts stderr "symmetry.tcl: $message"
        exit 1
    }
    if {$verbose} {
        foreach {name net_a net_b} $symmetry::pairs {
            puts [format "# %-7s %-14s %9.3f fF  %-14s %9.3f fF" $name \
                $net_a [expr {[symmetry::net_total $totals $net_a $name] * 1e15}] \
                $net_b [expr {[symmetry::net_total $totals $net_b $name] * 1e15}]]
        }
    }
    foreach {name value} $imbalances {
        puts [format "symmetry_pct_%s = %.4f" $name $value]
    }
    puts [format "symmetry_pct = %.4f" [symmetry::worst $imbalances]]
}
