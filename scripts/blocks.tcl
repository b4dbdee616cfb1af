# Block runs of a command bench: one of our decks made whole with signoff's header and netlist

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable library_name sky130_fd_sc_hd
}

proc blocks::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Subcircuits that a netlist defines, in lower case
proc blocks::defined {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# A deck's lines with its includes typed in, except files of cells that the netlist
# already defines, which signoff's netlist replaces as it does for a plain deck
proc blocks::expand {path defined {depth 0}} {
    variable root
    if {$depth > 8} {
        error "includes nest deeper than 8 at $path"
    }
    set lines {}
    foreach line [split [slurp $path] \n] {
        if {![regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            lappend lines [string map [list {$ROOT} $root] $line]
            continue
        }
        set included [file normalize [file join [file dirname $path] $name]]
        set cell [string tolower [file rootname [file tail $included]]]
        if {[file tail [file dirname $included]] eq "cells" && $cell in $defined} {
            lappend lines "* $cell from the netlist"
            continue
        }
        lappend lines "* $name" {*}[expand $included $defined [expr {$depth + 1}]]
    }
    return $lines
}

# The kit's standard cells that the text instantiates, as subcircuits
proc blocks::standard_cells {text defined} {
    variable library_name
    set wanted {}
    foreach {match name} [regexp -all -inline -nocase "\\m(${library_name}__\\w+)" $text] {
        set name [string tolower $name]
        if {$name ni $wanted && $name ni $defined} {
            lappend wanted $name
        }
    }
    if {[llength $wanted] == 0} {
        return ""
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's standard cells cannot be found"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.ref $library_name spice $library_name.spice]
    set result ""
    set keep 0
    set found {}
    foreach line [split [slurp $library] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set keep [expr {[string tolower $name] in $wanted}]
            if {$keep} {
                lappend found [string tolower $name]
            }
        }
        if {$keep} {
            append result $line \n
        }
        if {$keep && [regexp -nocase {^\s*\.ends} $line]} {
            set keep 0
        }
    }
    foreach name $wanted {
        if {$name ni $found} {
            error "$name is not in $library"
        }
    }
    return $result
}

# Writes FOLDER/run.sp from the deck, signoff's header and netlist
proc blocks::prepare {deck folder header netlist} {
    set defined [defined [slurp $netlist]]
    set lines [expand [file normalize $deck] $defined]
    set body [join [lrange $lines 1 end] \n]
    set cells [standard_cells "$body\n[slurp $netlist]" $defined]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [lindex $lines 0]
    puts $channel ".include [file normalize $header]"
    puts $channel ".include [file normalize $netlist]"
    puts -nonewline $channel $cells
    puts $channel $body
    close $channel
    return [file join $folder run.sp]
}

# The "name = number" lines of a log, as a dict
proc blocks::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(?:\w+\.)?(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Runs the deck in FOLDER and returns its figures. An error line or a missing figure
# voids the run, as signoff voids a plain deck's.
proc blocks::run {deck folder wanted} {
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set path [prepare $deck $folder $header $netlist]
    set log [file join [file normalize $folder] run.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp >& $log << ""} message]
    cd $here
    set text [slurp $log]
    if {$status} {
        error "ngspice failed on $deck in $folder: $message"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "ngspice reported an error on $deck in $folder: [string trim $line]"
        }
    }
    set values [figures $text]
    foreach name $wanted {
        if {![dict exists $values $name]} {
            error "$deck printed no $name, see $log"
        }
    }
    return $values
}
