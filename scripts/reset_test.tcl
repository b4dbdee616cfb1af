# Reset test of the SAR logic in Icarus, from inputs unknown until reset
#
#   tclsh scripts/reset_test.tcl ?--build DIR? ?SOURCE_OR_OPTION ...?
#
# Prints unknown_outputs, the output bits still unknown after reset. Arguments
# replace rtl/sar_logic.sv as in logic_bench.tcl.

source [file join [file dirname [file normalize [info script]]] logic_bench.tcl]

# Named bits, unknown outputs before reset and unknown outputs after it, from a
# reset_test log. A run whose outputs were known before reset never started
# from unknown inputs, so it proves nothing.
proc icarus::reset_figures {text} {
    set unknown [count $text unknown_outputs]
    set before [count $text unknown_before_reset]
    set named [regexp -all -inline -line {^unknown after reset: .*$} $text]
    if {[llength $named] != $unknown} {
        error "unknown_outputs is $unknown but [llength $named] bits are named"
    }
    if {$before == 0} {
        error "every output was known before reset"
    }
    return [list $named $before $unknown]
}

proc icarus::reset_test {arguments} {
    lassign [arguments $arguments reset_test] build logic
    reset_figures [simulate $build reset_test [list {*}$logic tests/logic/reset_test.sv]]
}

if {[info script] eq $::argv0} {
    if {[catch {icarus::reset_test $::argv} result]} {
        puts stderr "reset_test: $result"
        exit 1
    }
    lassign $result named before unknown
    foreach line $named {
        puts $line
    }
    puts "unknown_before_reset = $before"
    puts "unknown_outputs = $unknown"
}
