# SAR logic through the stock OpenROAD flow, timed at its slow and fast corners and
# simulated as routed
#
#   tclsh scripts/flow.tcl ?--period NS? ?--work DIR?
#
# The period defaults to the converter's 83.333 ns (12 MHz) and the work folder to
# build/flow.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root flow reports.tcl]

# Gate-level bench, its top module and files without the logic itself
set gate_bench {top logic_bench files {model/logic_bench.sv model/necsar_model.sv}}

set work [file join $root build flow]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Runs a command with its output in a log, and returns that output.
proc run {log args} {
    set status [catch {exec {*}$args >& $log}]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} {
        fail "[file tail [lindex $args 0]] failed, see $log"
    }
    return $text
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Clock period
set period 83.333
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments word]
    if {$word eq "--period"} {
        if {[llength $arguments] == 0} {
            fail "--period needs a value"
        }
        set arguments [lassign $arguments period]
        if {![string is double -strict $period] || $period <= 0.0} {
            fail "--period takes a clock period in ns, not $period"
        }
    } elseif {$word eq "--work"} {
        if {[llength $arguments] == 0} {
            fail "--work needs a folder"
        }
        set arguments [lassign $arguments work]
        set work [file normalize $work]
    } else {
        fail "unknown argument $word, expected --period NS or --work DIR"
    }
}
set results [file join $work results sky130hd sar_logic base]
set logs [file join $work logs sky130hd sar_logic base]
set env(NECSAR_PERIOD_NS) $period

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name names no folder"
    }
}
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set config [file join $root flow config.mk]
set orfs [list make -j1 -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work \
    ABC_CLOCK_PERIOD_IN_PS=[expr {round($period * 1000.0)}]]

# Clean start
# Every run starts from an empty folder, so no figure comes from an earlier run.
file delete -force $work
file mkdir $work

# Corners
# The timing below loads each of the flow's corners alone, with the Liberty that the
# flow repaired against.
set shown [run [file join $work corners.log] {*}$orfs -s print-CORNERS]
if {[catch {dict get [flow_report::make_values $shown CORNERS] CORNERS} names]} {
    fail "$names in [file join $work corners.log]"
}
set keys [lmap corner $names {string cat [string toupper $corner] _LIB_FILES}]
set shown [run [file join $work libraries.log] {*}$orfs -s {*}[lmap key $keys {string cat print- $key}]]
if {[catch {flow_report::make_values $shown $keys} files]} {
    fail "$files in [file join $work libraries.log]"
}
set corners [dict create]
foreach corner $names key $keys {
    set liberty [dict get $files $key]
    if {[llength $liberty] != 1 || ![file readable $liberty]} {
        fail "corner $corner needs one readable Liberty file, not {$liberty}"
    }
    dict set corners $corner $liberty
}

# Stock flow
run [file join $work orfs.log] {*}$orfs finish

# Routing
set metrics [file join $logs 5_2_route.json]
if {[catch {flow_report::route_violations [read_file $metrics]} route_violations]} {
    fail "$route_violations in $metrics"
}

# Timing, one corner at a time
set figures {setup_slack_ns hold_slack_ns slew_violations capacitance_violations clock_to_port_ns}
set timing [dict create]
dict for {corner liberty} $corners {
    set env(NECSAR_ODB) [file join $results 6_final.odb]
    set env(NECSAR_SPEF) [file join $results 6_final.spef]
    set env(NECSAR_LIBERTY) $liberty
    set env(NECSAR_SDC) [file join $root flow constraint.sdc]
    set log [file join $work timing_$corner.log]
    set text [run $log openroad -no_init -threads 1 -exit [file join $root flow timing.tcl]]
    if {[catch {flow_report::figures $text $figures} values]} {
        fail "$values in $log"
    }
    dict set timing $corner $values
}

# Gate-level simulation
# The netlist is the flow's final Verilog, without physical-only cells. The flops get
# 100 ps from clock to output, so no register races its neighbour through the clock
# tree's zero-delay buffers, and every output has settled long before the bench reads it.
set models [file join $cells verilog]
set gate [file join $work gate]
file mkdir $gate
set program [file join $gate bench.vvp]
run [file join $gate iverilog.log] iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 \
    -s [dict get $gate_bench top] -o $program \
    [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v] \
    [file join $results 6_final.v] {*}[dict get $gate_bench files]

# A bench that fails some checks may end with $fatal, so its exit status alone says
# nothing, and only a missing summary means that it did not run.
set log [file join $gate vvp.log]
set status [catch {exec vvp -n $program >& $log}]
if {[catch {flow_report::bench_failures [read_file $log]} gate_failures]} {
    fail "$gate_failures in $log"
}
if {$status && $gate_failures == 0} {
    fail "vvp stopped with an error but reported no failure, see $log"
}

# Figures
puts "period_ns = $period"
foreach corner [dict keys $corners] {
    foreach name {setup_slack hold_slack clock_to_port} {
        puts "${name}_${corner}_ns = [dict get $timing $corner ${name}_ns]"
    }
}
foreach name {setup_slack hold_slack} {
    set slacks [lmap corner [dict keys $corners] {dict get $timing $corner ${name}_ns}]
    puts "${name}_ns = [flow_report::worst_slack $slacks]"
}
set delays [lmap corner [dict keys $corners] {dict get $timing $corner clock_to_port_ns}]
puts "clock_to_port_ns = [flow_report::worst_delay $delays]"
foreach name {slew_violations capacitance_violations} {
    set counts [lmap corner [dict keys $corners] {dict get $timing $corner $name}]
    puts "$name = [tcl::mathfunc::max {*}$counts]"
}
puts "route_violations = $route_violations"
puts "gate_failures = $gate_failures"
