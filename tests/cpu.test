# Tests of the CPU seconds read from /proc
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts cpu.tcl]

# utime 250, stime 50, cutime 1000, cstime 200 ticks
set stat_line "4242 (tcl sh) S 1 4242 4242 0 -1 4194304 100 0 0 0 250 50 1000 200 20 0 1 0 6000 3366912 419"

test from-stat-known {own and waited-for children's user and system ticks add up} {
    expr {[cpu::from_stat $stat_line] * [cpu::ticks_per_second]}
} 1500.0

test from-stat-garbled {a stat line with a word for a tick count fails} {
    catch {cpu::from_stat [string map {" 1000 " " many "} $stat_line]}
} 1

test from-stat-short {a stat line cut short fails} {
    catch {cpu::from_stat "4242 (tclsh) S 1 4242"}
} 1

# The child counts to a fixed number and reports its own CPU time, which the parent must
# see added to its own once the child has been waited for.
test seconds-grows {a child's CPU time shows in full once it has been waited for} {
    set before [cpu::seconds]
    set child [exec tclsh << "source [file join $root scripts cpu.tcl]
        for {set i 0} {\$i < 3000000} {incr i} {}
        puts \[cpu::seconds\]"]
    set added [expr {[cpu::seconds] - $before}]
    list [expr {$child >= 0.1}] [expr {$added >= 0.8 * $child && $added <= 1.25 * $child + 0.03}]
} {1 1}

cleanupTests
