# Draw the drawn cores with Magic in batch, build/layout/CELL.gds for each layout/CELL.tcl
# Run from anywhere: tclsh scripts/layout.tcl [CELL ...]

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "layout: $message"
    exit 1
}

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
if {![file readable $rcfile]} {
    fail "cannot read $rcfile"
}
if {[auto_execok magic] eq ""} {
    fail "magic is not on the PATH"
}

set cells $argv
if {[llength $cells] == 0} {
    foreach path [lsort [glob -nocomplain -directory [file join $root layout] *.tcl]] {
        lappend cells [file rootname [file tail $path]]
    }
}
if {[llength $cells] == 0} {
    fail "no layout script in layout/"
}

set target [file join $root build layout]
file mkdir $target

foreach cell $cells {
    set script [file join $root layout $cell.tcl]
    if {![file readable $script]} {
        fail "cannot read $script"
    }

    # Clean start in a folder of its own, so a half-written run never replaces the last good one
    set build [file join $root build layout.new $cell]
    set log [file join $build magic.log]
    file delete -force $build
    file mkdir $build

    # Magic keeps running after a Tcl error in a sourced script, so the driver catches
    # the error, says so and quits. Standard input is empty, so nothing can wait on it.
    # The scripts read their sizes from the schematics' sources under $root.
    set driver [file join $build driver.tcl]
    set channel [open $driver w]
    puts $channel [list set root $root]
    puts $channel [format {if {[catch {source {%s}} message]} {puts "LAYOUT FAILED: $message"; quit -noprompt}} $script]
    puts $channel "puts \"LAYOUT FAILED: the script returned without quitting\""
    puts $channel "quit -noprompt"
    close $channel

    # Magic writes its cells and the GDS into its working folder
    cd $build
    set status [catch {
        exec -ignorestderr magic -dnull -noconsole -rcfile $rcfile $driver \
            < /dev/null > $log 2>@1
    } message]
    cd $root

    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        fail "magic failed on $cell ($message), see $log"
    }
    if {[regexp {LAYOUT FAILED: ([^\n]*)} $text -> reason]} {
        fail "layout/$cell.tcl failed: $reason (see $log)"
    }
    set gds [file join $build $cell.gds]
    if {![file exists $gds] || [file size $gds] == 0} {
        fail "magic wrote no $gds, see $log"
    }

    file rename -force $gds [file join $target $cell.gds]
    file rename -force $log [file join $target $cell.log]
    file delete -force $build
    puts "layout: wrote [file join build layout $cell.gds] ([file size [file join $target $cell.gds]] bytes)"
}
