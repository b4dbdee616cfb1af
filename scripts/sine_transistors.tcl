# Coherent sine through the whole converter at one corner, with its spectrum figures

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts spectrum.tcl]

proc fail {message} {
    puts stderr "sine_transistors: $message"
    exit 1
}

set corner tt
if {[llength $::argv] == 1} {
    set corner [lindex $::argv 0]
} elseif {[llength $::argv] > 1} {
    fail "usage: sine_transistors.tcl ?CORNER?"
}
if {![regexp {^[A-Za-z0-9_]+$} $corner]} {
    fail "corner '$corner' is no corner name"
}

set out [file join build sine $corner]
set command [list signoff sim signoff/necsar.toml sine64 --corner $corner --out $out]
puts [join $command]
if {[catch {exec {*}$command 2>@1} output]} {
    puts $output
    fail "the sine64 run at $corner failed"
}
puts $output

# Figures again from the codes, so a run that printed none still fails here
set path [file join $out spec sine64 $corner codes.txt]
if {[catch {spectrum::measure $path 64 7} figures]} {
    fail $figures
}
puts ""
foreach name {sndr_db sfdr_dbc hd2_dbc hd3_dbc enob} {
    puts [format "  %-9s %8.2f" $name [dict get $figures $name]]
}
puts "  codes     $path"
