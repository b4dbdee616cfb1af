# One bench at one corner by hand, with the kit's models that signoff supplies

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/bench.tcl BENCH CORNER"
    exit 1
}
lassign $argv bench corner
set out [file join build bench $bench $corner]
if {[catch {exec signoff sim signoff/necsar.toml $bench --corner $corner --samples 0 --out $out >@stdout 2>@stderr}]} {
    puts stderr "bench: $bench at $corner failed, see $out"
    exit 1
}
