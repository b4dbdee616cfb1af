# Steps shared by the Verilator builds: an empty folder beside the target, a checked
# log, and the folder put in place only once the product exists

namespace eval verilator_build {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable name build
}

proc verilator_build::fail {message} {
    variable name
    puts stderr "$name: $message"
    exit 1
}

# Checks the sources and starts in an empty folder; returns the folder
proc verilator_build::start {script target sources} {
    variable root
    variable name $script
    foreach source $sources {
        if {![file readable [file join $root $source]]} {
            fail "missing source $source"
        }
    }
    set build $target.new
    file delete -force $build
    file mkdir $build
    cd $build
    return $build
}

proc verilator_build::run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        fail "[lindex $args 0] failed, see $log"
    }
}

# Fails on a Verilator error (or, with warnings set, a warning) and on -march=native
proc verilator_build::check_log {log {warnings 0}} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set pattern [expr {$warnings ? {^%(Error|Warning).*$} : {^%Error.*$}}]
    if {[regexp -line $pattern $text line]} {
        fail "Verilator reported: $line"
    }
    if {[regexp -line {^\S*(c\+\+|g\+\+)\s.*-march=native.*$} $text]} {
        fail "a compile line carries -march=native, see $log"
    }
}

# The new folder replaces the target, so a run that started meanwhile kept the old one
proc verilator_build::finish {build target product} {
    variable root
    variable name
    cd $root
    file delete -force $target
    file rename $build $target
    puts "$name: wrote [file join $target $product]"
}
