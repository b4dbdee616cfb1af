# Self-checking testbench of the model and the SAR logic in Icarus
#
#   tclsh scripts/logic_bench.tcl ?--build DIR? ?SOURCE_OR_OPTION ...?
#
# Prints failures and checks. Arguments replace rtl/sar_logic.sv as the logic, for
# example a gate netlist with the kit's cell models and the defines that they need.

namespace eval icarus {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable shown_failures 100
}

# Build folder and logic sources from the command line. Files are made absolute,
# since the run works from the project root, where the default folder lies too.
proc icarus::arguments {arguments name} {
    variable root
    set build [file join $root build $name]
    set logic {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word eq "--build"} {
            if {[llength $arguments] == 0} {
                error "--build needs a folder"
            }
            set arguments [lassign $arguments build]
        } elseif {[string index $word 0] eq "-"} {
            lappend logic $word
        } else {
            lappend logic [file normalize $word]
        }
    }
    if {[llength $logic] == 0} {
        set logic [list rtl/sar_logic.sv]
    }
    return [list [file normalize $build] $logic]
}

# Compiles and runs one bench and returns what it printed. A compile error, a
# non-zero exit or a run that never reached $finish is an error.
proc icarus::simulate {build top sources} {
    variable root
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool not found"
        }
    }
    file mkdir $build
    set image [file join $build $top.vvp]
    set log [file join $build $top.log]
    file delete -force $image $log

    set here [pwd]
    cd $root
    set status [catch {exec iverilog -g2012 -Wall -Wno-timescale -s $top -o $image {*}$sources 2>@1} output]
    if {!$status} {
        set status [catch {exec vvp -N $image 2>@1} output]
    }
    cd $here

    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        error "the $top run failed, see $log"
    }
    if {![regexp -line {\$finish called} $output]} {
        error "$top ended before its \$finish, see $log"
    }
    return $output
}

# The whole number on the one 'NAME = N' line of a log
proc icarus::count {text name} {
    set lines [regexp -all -inline -line "^\\s*$name\\s*=.*$" $text]
    if {[llength $lines] == 0} {
        error "no '$name = N' line"
    }
    if {[llength $lines] > 1} {
        error "[llength $lines] '$name' lines"
    }
    if {![regexp "^\\s*$name\\s*=\\s*(\\d+)\\s*$" [lindex $lines 0] -> value]} {
        error "unreadable line '[string trim [lindex $lines 0]]'"
    }
    return [scan $value %d]
}

# The failed checks as the bench printed them, at most shown_failures of them
proc icarus::failed_lines {text} {
    variable shown_failures
    set lines [regexp -all -inline -line {^FAIL .*$} $text]
    if {[llength $lines] > $shown_failures} {
        set more [expr {[llength $lines] - $shown_failures}]
        set lines [lrange $lines 0 [expr {$shown_failures - 1}]]
        lappend lines "and $more more failed checks in the log"
    }
    return $lines
}

# Failed lines, failures and checks of a logic_bench log
proc icarus::bench_figures {text} {
    set failures [count $text failures]
    set checks [count $text checks]
    if {$checks == 0} {
        error "the bench made no check"
    }
    return [list [failed_lines $text] $failures $checks]
}

proc icarus::logic_bench {arguments} {
    lassign [arguments $arguments logic_bench] build logic
    bench_figures [simulate $build logic_bench [list {*}$logic model/necsar_model.sv model/logic_bench.sv]]
}

if {[info script] eq $::argv0} {
    if {[catch {icarus::logic_bench $::argv} result]} {
        puts stderr "logic_bench: $result"
        exit 1
    }
    lassign $result lines failures checks
    foreach line $lines {
        puts $line
    }
    puts "failures = $failures"
    puts "checks = $checks"
}
