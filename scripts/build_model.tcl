# Build the behavioural model and its conversion bench with Verilator, build/model/convert_tb

source [file join [file dirname [info script]] verilator_build.tcl]
set root $verilator_build::root
set target [file join $root build model]
set sources {model/convert_tb.sv model/necsar_model.sv rtl/sar_logic.sv}

set build [verilator_build::start build_model $target $sources]
set log [file join $build verilator.log]

# Binary
# The bench's clock and stimulus wait for delays computed at run time, which
# Verilator warns of as possibly zero; they never are.
set relative [lmap source $sources {file join .. .. $source}]
verilator_build::run $log verilator --binary --timing -O3 -j 1 --top-module convert_tb \
    -Wno-ZERODLY {*}$relative
verilator_build::check_log $log 1
set binary [file join $build obj_dir Vconvert_tb]
if {![file executable $binary]} {
    verilator_build::fail "verilator wrote no $binary, see $log"
}
file rename $binary [file join $build convert_tb]

# Sources as built, so that a model run can refuse a binary older than its sources
foreach source $sources {
    set copy [file join $build sources $source]
    file mkdir [file dirname $copy]
    file copy [file join $root $source] $copy
}
file delete -force [file join $build obj_dir]

verilator_build::finish $build $target convert_tb
