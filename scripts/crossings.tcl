# Shortest bench of each block and convert8 at the crossings of the ranges, outside CI

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set benches {tgate_ron tgate_inject cdac_settle noise decision offset convert8}
set corners {fs_cold_low sf_cold_low ff_hot_low ss_cold_rc_low ff_hot_rc_high}
set cores 3
if {[info exists ::env(CORES)]} {
    set cores $::env(CORES)
}
set out build/crossings
file mkdir build
set log build/crossings.log

# Nominal devices only: the offset bench then gives the nominal offset.
set command [list signoff sim records/crossings.toml {*}$benches \
    --corner [join $corners ,] --samples 0 -j $cores --out $out]
puts "crossings: [join $command]"
if {[catch {exec {*}$command >& $log} message]} {
    puts stderr "crossings: signoff sim failed ($message), see $log"
    exit 1
}

set channel [open $log]
puts [read $channel]
close $channel
