# Tests of the log readers and the Icarus runner of the logic benches
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests logic_bench]
file delete -force $scratch
file mkdir [file join $scratch sources]
configure -tmpdir [file join $scratch sources]
source [file join $root scripts reset_test.tcl]

set cases [file join $root tests cases]

proc case_text {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a bench typed in here through the runner, in its own build folder
proc run_bench {name text} {
    set source [makeFile $text $name.sv]
    icarus::simulate [file join $::scratch runs $name] $name [list $source]
}

# logic_bench logs
test bench-known-log {failures and checks of a known log} -body {
    lrange [icarus::bench_figures [case_text logic_bench_known.txt]] 1 2
} -result {3 5120}

test bench-failed-lines {the failed checks are passed on in order} -body {
    set lines [lindex [icarus::bench_figures [case_text logic_bench_known.txt]] 0]
    list [llength $lines] [string range [lindex $lines 0] 0 15] [string range [lindex $lines 2] 0 15]
} -result {3 {FAIL 1145750.000} {FAIL 1187416.667}}

test bench-zero-failures {a count of zero is read as zero} -body {
    icarus::count "checks = 7\nfailures = 0\n" failures
} -result 0

test bench-no-failures-line {a log without its failures line fails} -body {
    icarus::bench_figures [case_text logic_bench_no_failures.txt]
} -returnCodes error -result {no 'failures = N' line}

test bench-garbled-count {a garbled count fails} -body {
    icarus::bench_figures [case_text logic_bench_garbled.txt]
} -returnCodes error -result {unreadable line 'failures = 3x'}

test bench-two-summaries {two failures lines in one log fail} -body {
    icarus::bench_figures [case_text logic_bench_twice.txt]
} -returnCodes error -result {2 'failures' lines}

test bench-no-checks {a run that made no check fails} -body {
    icarus::bench_figures [case_text logic_bench_no_checks.txt]
} -returnCodes error -result {the bench made no check}

test bench-many-failures {a long list of failed checks is cut after 100 lines} -body {
    set text ""
    for {set i 1} {$i <= 105} {incr i} {
        append text "FAIL $i.000 ns, frame $i (normal, input 0.00 LSB): done: expected 1, saw 0\n"
    }
    set lines [icarus::failed_lines $text]
    list [llength $lines] [lindex [lindex $lines 99] 1] [lindex $lines end]
} -result {101 100.000 {and 5 more failed checks in the log}}

# reset_test logs
test reset-known-log {named bits, outputs unknown before and after reset} -body {
    icarus::reset_figures [case_text logic_reset_known.txt]
} -result {{{unknown after reset: dn[4]} {unknown after reset: code[0]}} 31 2}

test reset-garbled-count {a garbled count fails} -body {
    icarus::reset_figures [case_text logic_reset_garbled.txt]
} -returnCodes error -result {unreadable line 'unknown_outputs = x'}

test reset-missing-count {a log without its count fails} -body {
    icarus::reset_figures [case_text logic_bench_known.txt]
} -returnCodes error -result {no 'unknown_outputs = N' line}

test reset-unnamed-bit {a count that the named bits do not bear out fails} -body {
    icarus::reset_figures [case_text logic_reset_unnamed.txt]
} -returnCodes error -result {unknown_outputs is 2 but 1 bits are named}

test reset-known-before {a run that was never unknown fails} -body {
    icarus::reset_figures [case_text logic_reset_known_before.txt]
} -returnCodes error -result {every output was known before reset}

# Command line
test arguments-default {the RTL is the default logic, built under build/} -body {
    lassign [icarus::arguments {} logic_bench] build logic
    list [expr {$build eq [file join $root build logic_bench]}] $logic
} -result {1 rtl/sar_logic.sv}

test arguments-netlist {a netlist and its defines replace the RTL} -body {
    lassign [icarus::arguments {--build here -DFUNCTIONAL cells.v final.v} reset_test] build logic
    list [expr {$build eq [file normalize here]}] [lindex $logic 0] [lmap path [lrange $logic 1 end] {file tail $path}] \
        [file pathtype [lindex $logic end]]
} -result {1 -DFUNCTIONAL {cells.v final.v} absolute}

test arguments-build-without-folder {--build at the end fails} -body {
    icarus::arguments {--build} logic_bench
} -returnCodes error -result {--build needs a folder}

# Runner
test run-finished {a bench that reaches $finish gives its output} -body {
    set output [run_bench runs_through {
module runs_through;
    initial begin
        $display("failures = 0");
        $finish;
    end
endmodule
}]
    icarus::count $output failures
} -result 0

test run-compile-error {a bench that does not compile fails} -body {
    run_bench broken {
module broken;
    initial undeclared_task(;
endmodule
}
} -returnCodes error -match glob -result {the broken run failed, see *broken.log}

test run-fatal {a bench that stops with $fatal fails} -body {
    run_bench stops {
module stops;
    initial begin
        $display("failures = 0");
        $fatal(1, "stopped");
    end
endmodule
}
} -returnCodes error -match glob -result {the stops run failed, see *}

test run-without-finish {a bench that runs out of events before $finish fails} -body {
    run_bench stalls {
module stalls;
    initial $display("failures = 0");
endmodule
}
} -returnCodes error -match glob -result {stalls ended before its $finish, see *}

set failures $::tcltest::numTests(Failed)
cleanupTests
if {$failures > 0} {
    exit 1
}
