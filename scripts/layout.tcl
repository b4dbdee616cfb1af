# Draw the comparator core with Magic in batch, build/layout/comparator.gds

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root layout comparator.tcl]
set target [file join $root build layout]
set build [file join $root build layout.new]
set log [file join $build magic.log]

proc fail {message} {
    puts stderr "layout: $message"
    exit 1
}

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
foreach path [list $script $rcfile] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
if {[auto_execok magic] eq ""} {
    fail "magic is not on the PATH"
}

# Clean start in a folder of its own, so a half-written run never replaces the last good one
file delete -force $build
file mkdir $build

# Magic keeps running after a Tcl error in a sourced script, so the driver catches
# the error, says so and quits. Standard input is empty, so nothing can wait on it.
set driver [file join $build driver.tcl]
set channel [open $driver w]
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
    fail "magic failed ($message), see $log"
}
if {[regexp {LAYOUT FAILED: ([^\n]*)} $text -> reason]} {
    fail "layout/comparator.tcl failed: $reason (see $log)"
}
set gds [file join $build comparator.gds]
if {![file exists $gds] || [file size $gds] == 0} {
    fail "magic wrote no $gds, see $log"
}

file delete -force $target
file rename $build $target
puts "layout: wrote [file join build layout comparator.gds] ([file size [file join $target comparator.gds]] bytes)"
