# Build the d_cosim library of sar_logic, build/cosim/necsar_cosim.so

set root [file normalize [file join [file dirname [info script]] ..]]
set target [file join $root build cosim]
set build [file join $root build cosim.new]
set library [file join $build necsar_cosim.so]
set log [file join $build vlnggen.log]
set sources {rtl/sar_logic.sv rtl/necsar_cosim.v}

proc fail {message} {
    puts stderr "build_cosim: $message"
    exit 1
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        fail "[lindex $args 0] failed, see $log"
    }
}

foreach source $sources {
    if {![file readable [file join $root $source]]} {
        fail "missing source $source"
    }
}

# Clean start
# vlnggen refuses to run beside an old inputs.h and keeps going after its own errors,
# so it runs in an empty folder and every product is checked afterwards. The folder
# replaces build/cosim only then, so a simulation that starts meanwhile still loads
# the old library.
file delete -force $build
file mkdir $build
cd $build

# Lint
set relative [lmap source $sources {file join .. .. $source}]
run [file join $build lint.log] verilator --lint-only -Wall --top-module necsar_cosim {*}$relative

# Library
run $log ngspice vlnggen -- --top-module necsar_cosim {*}$relative

set channel [open $log]
set text [read $channel]
close $channel

if {[regexp -line {^%Error.*$} $text line]} {
    fail "Verilator reported: $line"
}
if {[regexp -line {^\S*(c\+\+|g\+\+)\s.*-march=native.*$} $text]} {
    fail "a compile line carries -march=native, see $log"
}
if {![file exists $library]} {
    fail "vlnggen wrote no $library, see $log"
}

# Port vectors
# A port of a different width or order would still build, and the deck would then
# read shifted bits, so the widths and the order that the shim saw are checked here.
set expected {
    inputs.h  {VL_DATA(16,din,15,0)}
    outputs.h {VL_DATA(16,pins,11,0) VL_DATA(,dac,20,0)}
}
foreach {header line} $expected {
    set path [file join $build necsar_cosim_obj_dir $header]
    if {![file readable $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set body [read $channel]
    close $channel
    set ports [lsearch -all -inline -glob [split $body \n] VL_DATA*]
    if {$ports ne $line} {
        fail "$header holds {$ports}, expected {$line}"
    }
}

cd $root
file delete -force $target
file rename $build $target
puts "build_cosim: wrote [file join $target necsar_cosim.so]"
