# Fixed-seed mismatch records outside CI: comparator offset at the process
# corners, the latch alone, and the whole converter with five seeds

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set cores 3
if {[info exists ::env(CORES)]} {
    set cores $::env(CORES)
}
set out build/mismatch
file mkdir $out

set runs {
    offset   {signoff/necsar.toml offset --corner ss_cold,ff_hot --samples 30}
    latch    {records/mismatch.toml latch_offset --corner tt}
    convert8 {records/mismatch.toml convert8 --corner tt}
}
set failures 0
foreach {name arguments} $runs {
    set log [file join $out $name.log]
    set command [list signoff sim {*}$arguments -j $cores --out [file join $out $name]]
    puts "mismatch: [join $command]"
    if {[catch {exec {*}$command >& $log} message]} {
        puts stderr "mismatch: $name failed ($message), see $log"
        incr failures
        continue
    }
    set channel [open $log]
    puts [read $channel]
    close $channel
}
exit [expr {$failures > 0}]
