# Worst slack of the routed logic at one library corner, run by scripts/flow.tcl in openroad

foreach name {NECSAR_ODB NECSAR_SPEF NECSAR_LIBERTY NECSAR_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts "timing: $name names no readable file"
        exit 1
    }
}

# Design at one corner
# Only this corner's Liberty is read, because a session with both corners mixes their
# clock latencies.
read_db $::env(NECSAR_ODB)
read_liberty $::env(NECSAR_LIBERTY)
read_sdc $::env(NECSAR_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(NECSAR_SPEF)
set sta_recovery_removal_checks_enabled 1

# Constraint check
sta::redirect_string_begin
check_setup -verbose
set issues [string trim [sta::redirect_string_end]]
if {$issues ne ""} {
    puts "timing: the constraints leave paths open"
    puts $issues
    exit 1
}

# Worst paths
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3

# Figures
# An unconstrained design reports a slack near 1e30 s, which is no figure.
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        puts "timing: no constrained path, worst slack $slack"
        exit 1
    }
}

# Clock to port of the DAC and sampling controls
source [file join [file dirname [info script]] clock_to_port.tcl]
if {[catch {clock_to_port [get_ports {sample dn[*] up[*]}]} clock_to_port]} {
    puts "timing: $clock_to_port"
    exit 1
}

puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts [format "clock_to_port_ns = %.4f" $clock_to_port]
