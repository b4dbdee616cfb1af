# signoff run, whole, on every configuration in signoff/, side by side
#
# The converter's configuration takes signoff's default of every core. The others are
# short, so each runs beside it on one core of its own rather than after it.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set main signoff/necsar.toml
set configurations {}
foreach path [lsort [glob -nocomplain signoff/*.toml]] {
    if {![string match *.limits.toml $path]} {
        lappend configurations $path
    }
}
if {[llength $configurations] == 0} {
    puts stderr "signoff_all: no configuration in signoff/"
    exit 1
}

proc finish {path channel} {
    global output running failures
    append output($path) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        append output($path) "== $path: signoff exited with an error\n"
        incr failures
    }
    incr running -1
}

set failures 0
set running 0
foreach path $configurations {
    set command [list signoff run $path]
    if {$path ne $main} {
        lappend command -j 1
    }
    set output($path) ""
    set channel [open |[list {*}$command 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $path $channel]
    incr running
}
while {$running > 0} {
    vwait running
}

foreach path $configurations {
    puts "== signoff run $path"
    puts -nonewline $output($path)
}
exit [expr {$failures > 0}]
