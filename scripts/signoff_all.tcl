# signoff run, whole, on every configuration in signoff/

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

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

set failures 0
foreach path $configurations {
    puts "== signoff run $path"
    set status [catch {exec signoff run $path >@stdout 2>@stderr}]
    if {$status} {
        puts "== $path: signoff exited with an error"
        incr failures
    }
}
exit [expr {$failures > 0}]
