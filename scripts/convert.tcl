# A conversion bench at one corner, with its codes
# tclsh scripts/convert.tcl [CONFIG BENCH CORNER], by default convert8 at tt

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

lassign {signoff/necsar.toml convert8 tt} config bench corner
if {[llength $argv] == 3} {
    lassign $argv config bench corner
} elseif {[llength $argv] != 0} {
    puts stderr "usage: tclsh scripts/convert.tcl \[CONFIG BENCH CORNER\]"
    exit 1
}
set out [file join build convert $bench $corner]

if {[catch {exec signoff sim $config $bench --corner $corner --samples 0 --out $out 2>@1} output]} {
    puts $output
    puts stderr "convert: the $bench run failed"
    exit 1
}
puts $output

set path [file join $out spec $bench $corner codes.txt]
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
