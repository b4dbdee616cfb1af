# Conversions at +-0.78 V and +-0.80 V at ff_hot, where the full scale is smallest

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set corner ff_hot
if {[llength $argv] > 0} {
    set corner [lindex $argv 0]
}
set out [file join build fullscale $corner]
set log [file join build fullscale $corner.log]
file mkdir [file dirname $out]
set command [list signoff sim records/mismatch.toml fullscale --corner $corner --samples 0 --out $out]
puts "fullscale: [join $command]"
if {[catch {exec {*}$command >& $log} message]} {
    puts stderr "fullscale: signoff sim failed ($message), see $log"
    exit 1
}
set path [file join $out spec fullscale $corner codes.txt]
if {![file readable $path]} {
    puts stderr "fullscale: no codes in $path"
    exit 1
}
set channel [open $path]
puts "\n  vin (V)    code"
foreach line [split [string trim [read $channel]] \n] {
    if {[string index $line 0] eq "#"} continue
    lassign $line vin code
    puts [format "  %7.3f  %6d" $vin $code]
}
close $channel
