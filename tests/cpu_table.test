# Tests of the CPU table of a signoff build folder
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests cpu_table]
file delete -force $scratch
file mkdir $scratch
source [file join $root scripts cpu_table.tcl]

# a run folder whose command file is stamped at start and each log at its own end
proc run_folder {path start ends} {
    file mkdir $path
    set first 1
    foreach {name end} $ends {
        set command [file join $path $name.cmd]
        set log [file join $path $name]
        close [open $command w]
        close [open $log w]
        file mtime $command [expr {$first ? $start : $start + 1}]
        file mtime $log $end
        set first 0
    }
}

proc fresh {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

test seconds-first-command-last-log {a run lasts from its command file to its last log} {
    set folder [fresh one]
    run_folder [file join $folder run] 1000 {run.log 1100 post.log 1105}
    cpu_table::seconds [file join $folder run]
} 105

test collect-known {corners, samples and a fault's runs add up apart} {
    set folder [fresh known]
    run_folder [file join $folder necsar spec testmode tt] 1000 {run.log 1400}
    run_folder [file join $folder necsar spec testmode ss_cold] 1000 {run.log 1450}
    run_folder [file join $folder necsar spec model_sine tt] 2000 {command.log 2070}
    run_folder [file join $folder necsar spec model_sine tt_sample_1] 2000 {command.log 2080}
    run_folder [file join $folder necsar spec model_sine tt_sample_2] 2000 {command.log 2090}
    run_folder [file join $folder necsar faults fault_logic run spec logic_bench tt] 3000 {command.log 3020}
    set totals [cpu_table::collect $folder]
    list [dict get $totals {necsar - testmode ss_cold}] [dict get $totals {necsar - model_sine tt}] \
        [dict get $totals {necsar fault_logic logic_bench tt}]
} {{450 1} {240 3} {20 1}}

test table-known {rows by bench, corners in order, and the sum of every run} {
    set table [cpu_table::table [cpu_table::collect [file join $scratch known]]]
    set lines [split $table \n]
    list [lindex $lines 0] [lindex $lines 2] [lindex $lines 3] [lindex $lines 4] [lindex $lines end]
} [list "| Configuration | Check | Bench | tt | ss_cold | Total |" \
    "| necsar | spec | model_sine | 240 (3 runs) |  | 240 |" \
    "| necsar | spec | testmode | 400 | 450 | 850 |" \
    "| necsar | fault fault_logic | logic_bench | 20 |  | 20 |" \
    "| all | | | | | 1110 |"]

test missing-log {a run with a command file and no log fails} {
    set folder [fresh missing]
    run_folder [file join $folder necsar spec noise tt] 1000 {run.log 1010}
    file delete [file join $folder necsar spec noise tt run.log]
    list [catch {cpu_table::collect $folder} message] [string match "*run.log.cmd but no run.log" $message]
} {1 1}

test no-command {a run folder without a command file fails} {
    set folder [fresh nocommand]
    file mkdir [file join $folder necsar spec noise tt]
    list [catch {cpu_table::collect $folder} message] [string match "*holds no command file" $message]
} {1 1}

test no-runs {a build folder with no run fails} {
    set folder [fresh empty]
    list [catch {cpu_table::collect $folder} message] [string match "no run folder below*" $message]
} {1 1}

test script-missing-folder {the script fails on a folder that does not exist} {
    catch {exec tclsh [file join $root scripts cpu_table.tcl] [file join $scratch nowhere]}
} 1

file delete -force $scratch
cleanupTests
