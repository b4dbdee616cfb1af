# Runs every tests/*.test file in its own tclsh and totals the results.
# A skipped test, a file that ends without its summary or a crash counts
# as a failure.

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach path [lsort [glob -directory $here *.test]] {
    set name [file tail $path]
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {![regexp "$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
            $output -> total pass skip fail]} {
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    if {$total == 0} {
        puts "$name: ran no test, counted as one failure"
        incr failed
        continue
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
    if {$status && $fail == 0 && $skip == 0} {
        puts "$name: exited with an error, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
