# Tests of sar_logic: the Icarus testbench and the d_cosim port order deck

package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set build [file join $root build logic]
file mkdir $build

set bench [file join $build sar_logic_tb.vvp]
set library [file join $root build cosim necsar_cosim.so]
set deck_log [file join $build cosim_order.log]

# Runs a command from the project root and returns its output, or raises an error
# holding the output when it exits non-zero.
proc run {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        error "[lindex $args 0] failed: $output"
    }
    return $output
}

# Reads the 'name = value' lines of a log into a dict.
proc figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc figure {values name} {
    if {![dict exists $values $name]} {
        error "no figure $name"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value]} {
        error "figure $name is not a number: $value"
    }
    return $value
}

# Icarus testbench
test bench-build {the testbench compiles} -body {
    file delete -force $bench
    run iverilog -g2012 -Wall -Wno-timescale -o $bench rtl/sar_logic.sv tests/logic/sar_logic_tb.sv
    file exists $bench
} -result 1

test bench-run {every check of the testbench passes} -body {
    if {![file exists $bench]} {
        error "missing $bench"
    }
    set output [run vvp -n $bench]
    set summary [regexp -all -inline -line {^\d+ passed, \d+ failed$} $output]
    if {[llength $summary] != 1} {
        error "expected one summary line, got: $output"
    }
    regexp {^(\d+) passed, (\d+) failed$} [lindex $summary 0] -> passed failed
    list $passed $failed [regexp -line {^FAIL} $output]
} -result {5234 0 0}

# d_cosim library
test cosim-build {build_cosim.tcl writes the library} -body {
    file delete -force $library
    run [info nameofexecutable] scripts/build_cosim.tcl
    file exists $library
} -result 1

# Port order deck
# Frame 1 converts 665 from a set decision pattern, frame 2 is a test frame forcing 767 with
# redundant asked for, and frame 3 is a redundant frame that converts 601, with C_8m down
# and C_r up.
test cosim-order {both vectors of the wrapper keep their bit order} -body {
    if {![file exists $library]} {
        error "missing $library"
    }
    file delete -force $deck_log
    set output [run ngspice -b tests/cases/cosim_order.sp]
    set channel [open $deck_log w]
    puts $channel $output
    close $channel
    if {[regexp -line {^.*(Cannot open shared library|failed to load|[Ee]rror).*$} $output line]} {
        error "ngspice reported: $line"
    }
    set values [figures $output]
    set bits {}
    foreach bit {9 8 7 6 5 4 3 2 1 0} {
        append bits [expr {int([figure $values code_bit$bit])}]
    }
    set result [list $bits]
    foreach name {
        code_frame1 code_frame2 code_frame3 dn_frame1 up_frame1 dn_test up_test dn_idle up_idle
        dn_frame3_edge7 up_frame3_edge7 dn_frame3 up_frame3
        cmp_out_frame1_done cmp_out_edge13 cmp_out_edge22 cmp_out_frame2_done cmp_out_idle
    } {
        lappend result $name [expr {int([figure $values $name])}]
    }
    set result
} -result {1010011001 code_frame1 665 code_frame2 665 code_frame3 601 dn_frame1 844 up_frame1 179\
    dn_test 895 up_test 128 dn_idle 0 up_idle 0 dn_frame3_edge7 304 up_frame3_edge7 704\
    dn_frame3 316 up_frame3 707 cmp_out_frame1_done 0 cmp_out_edge13 1\
    cmp_out_edge22 0 cmp_out_frame2_done 1 cmp_out_idle 0}

# Strobe timing in clock periods from edge 0 of frame 1, and of frame 3 for its own. The
# bridges add a few ns.
test cosim-timing {sample and done move on the right edges} -body {
    if {![file exists $deck_log]} {
        error "missing $deck_log"
    }
    set channel [open $deck_log]
    set values [figures [read $channel]]
    close $channel
    set result {}
    foreach {name low high} {
        sample_rise_edges 0.0 0.1
        sample_fall_edges 2.0 2.1
        sample_fall2_edges 14.0 14.1
        sample_rise3_edges 0.0 0.1
        sample_fall3_edges 1.0 1.1
        done_rise1_edges 12.0 12.1
        done_rise2_edges 24.0 24.1
        done_rise3_edges 12.0 12.1
        done_width_cycles 0.99 1.01
        done_cycles 2.99 3.02
    } {
        set value [figure $values $name]
        if {$value < $low || $value > $high} {
            lappend result "$name = $value outside $low to $high"
        }
    }
    set result
} -result {}

set failures $::tcltest::numTests(Failed)
cleanupTests
if {$failures > 0} {
    exit 1
}
