# Eight-input conversion at the typical corner, with its codes

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

if {[catch {exec signoff sim signoff/necsar.toml convert8 --corner tt 2>@1} output]} {
    puts $output
    puts stderr "convert: the convert8 run failed"
    exit 1
}
puts $output

set path build/signoff/necsar.sim.convert8/spec/convert8/tt/codes.txt
if {![file readable $path]} {
    puts stderr "convert: no codes in $path"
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
