# Build the d_cosim library of sar_logic, build/cosim/necsar_cosim.so

source [file join [file dirname [info script]] verilator_build.tcl]
set root $verilator_build::root
set target [file join $root build cosim]
set sources {rtl/sar_logic.sv rtl/necsar_cosim.v}

# Clean start
# vlnggen refuses to run beside an old inputs.h and keeps going after its own errors,
# so it runs in an empty folder and every product is checked afterwards.
set build [verilator_build::start build_cosim $target $sources]
set library [file join $build necsar_cosim.so]
set log [file join $build vlnggen.log]

# Lint
set relative [lmap source $sources {file join .. .. $source}]
verilator_build::run [file join $build lint.log] verilator --lint-only -Wall --top-module necsar_cosim {*}$relative

# Library
verilator_build::run $log ngspice vlnggen -- --top-module necsar_cosim {*}$relative
verilator_build::check_log $log
if {![file exists $library]} {
    verilator_build::fail "vlnggen wrote no $library, see $log"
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
        verilator_build::fail "missing $path"
    }
    set channel [open $path]
    set body [read $channel]
    close $channel
    set ports [lsearch -all -inline -glob [split $body \n] VL_DATA*]
    if {$ports ne $line} {
        verilator_build::fail "$header holds {$ports}, expected {$line}"
    }
}

verilator_build::finish $build $target necsar_cosim.so
