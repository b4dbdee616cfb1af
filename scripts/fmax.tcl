# Highest clock of each frame, outside CI
#
#   tclsh scripts/fmax.tcl            the transistor runs, the table, then the logic
#   tclsh scripts/fmax.tcl --read DIR the same from transistor runs already in DIR
#
# Each frame converts the eight inputs of its fmax deck at every clock of a fixed
# list, and its highest clock on the transistors is the last one up to which every
# code stays within one LSB of the code at 12 MHz. The logic in those runs takes no
# time, so the routed logic's clock-to-port delay is added to each half-cycle, and
# the flow then times the logic at that period. Where it misses, the period grows in
# fixed steps until the flow meets it.

source [file join [file dirname [file normalize [info script]]] inl.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] flow reports.tcl]

namespace eval fmax {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable frequencies_mhz {12 16 20 24 28 32 36 40 44 48 52 56 64 72 80}
    variable corners {tt ss_cold}
    variable benches {fmax_default fmax_redundant}
    variable tolerance_lsb 1
    variable inputs_expected 8
    # The flow's own period, at which it runs in CI, gives the clock-to-port delay.
    variable flow_period_ns 83.333
    # Periods at which the flow times the logic, beside the ones the transistors allow
    variable logic_periods_ns {20 21 22 23 24 25 26 27 28 30 32 36 40}
}

# Codes of one run's codes.txt, in frame order
proc fmax::read_codes {path} {
    variable inputs_expected
    set codes [lmap row [inl::read_rows $path] {lindex $row 1}]
    if {[llength $codes] != $inputs_expected} {
        error "expected $inputs_expected conversions in $path, got [llength $codes]"
    }
    return $codes
}

# Highest clock from a dict of clock in MHz to codes, the lowest clock being the
# reference. A clock whose run gave no codes ends the climb like a wrong code does.
# Returns {highest_mhz first_miss_mhz input_index}, the last two empty when no clock
# of the list misses, the index empty when the run itself failed.
proc fmax::highest {codes_by_mhz} {
    variable tolerance_lsb
    if {[dict size $codes_by_mhz] < 2} {
        error "need at least two clocks, got [dict size $codes_by_mhz]"
    }
    set clocks [lsort -real [dict keys $codes_by_mhz]]
    set reference [dict get $codes_by_mhz [lindex $clocks 0]]
    if {[llength $reference] == 0} {
        error "no codes at the reference clock of [lindex $clocks 0] MHz"
    }
    set highest [lindex $clocks 0]
    foreach clock [lrange $clocks 1 end] {
        set codes [dict get $codes_by_mhz $clock]
        if {[llength $codes] == 0} {
            return [list $highest $clock {}]
        }
        if {[llength $codes] != [llength $reference]} {
            error "[llength $codes] codes at $clock MHz against [llength $reference] at the reference"
        }
        set index 0
        foreach code $codes expected $reference {
            if {abs($code - $expected) > $tolerance_lsb} {
                return [list $highest $clock $index]
            }
            incr index
        }
        set highest $clock
    }
    return [list $highest {} {}]
}

# Folder of one run as signoff sim names it
# Period in ns that the transistors' highest clock allows once the logic's delay from
# the clock to the DAC and sampling controls is added to each half-cycle, rounded up
# to 0.1 ns
proc fmax::stated_period {highest_mhz clock_to_port_ns} {
    if {$highest_mhz <= 0.0 || $clock_to_port_ns < 0.0} {
        error "no period from $highest_mhz MHz and $clock_to_port_ns ns"
    }
    set period [expr {1.0e3 / $highest_mhz + 2.0 * $clock_to_port_ns}]
    return [expr {ceil($period * 10.0 - 1.0e-6) / 10.0}]
}

# The flow at each period, side by side, each in a work folder of its own. Returns a
# dict of period to the flow's figures, or to an empty value where the flow failed.
proc fmax::flows {periods cores} {
    variable root
    set folder [file join $root build fmax flows]
    file mkdir $folder
    set list [file join $folder periods.txt]
    set channel [open $list w]
    puts $channel [join $periods \n]
    close $channel
    set script [file join $root scripts flow.tcl]
    catch {exec xargs -P $cores -I PERIOD sh -c \
        "tclsh $script --period PERIOD --work $folder/PERIOD > $folder/PERIOD.log 2>&1" < $list}
    set result [dict create]
    foreach period $periods {
        set log [file join $folder $period.log]
        set figures {}
        if {[file readable $log]} {
            set channel [open $log]
            set text [read $channel]
            close $channel
            catch {flow_report::figures $text {setup_slack_ns hold_slack_ns clock_to_port_ns route_violations}} figures
            if {[llength $figures] % 2 != 0} {
                puts "# flow at $period ns: $figures, see $log"
                set figures {}
            }
        }
        dict set result $period $figures
    }
    return $result
}

proc fmax::meets {figures} {
    if {[llength $figures] == 0} {
        return 0
    }
    return [expr {[dict get $figures setup_slack_ns] >= 0.0 && [dict get $figures hold_slack_ns] >= 0.0
                  && [dict get $figures route_violations] == 0}]
}

# The shortest period of a list, at or above a bound, at which the flow meets, or
# empty when none does
proc fmax::shortest_met {bound timed} {
    foreach period [lsort -real [dict keys $timed]] {
        if {$period >= $bound - 1.0e-9 && [meets [dict get $timed $period]]} {
            return $period
        }
    }
    return {}
}

# For each frame and corner, the transistors' period with the logic's delay added, and
# the shortest period at or above it of the flow's list at which the routed logic meets
# its constraints at every library corner
proc fmax::logic {highest cores} {
    variable flow_period_ns
    variable logic_periods_ns
    set timed [flows [list $flow_period_ns] 1]
    set figures [dict get $timed $flow_period_ns]
    if {[llength $figures] == 0} {
        error "the flow failed at its own period of $flow_period_ns ns"
    }
    set delay [dict get $figures clock_to_port_ns]
    puts "clock_to_port_ns = $delay"

    set bounds [dict create]
    foreach {key top} $highest {
        dict set bounds $key [stated_period $top $delay]
    }
    set lowest [tcl::mathfunc::min {*}[dict values $bounds]]
    set periods [dict values $bounds]
    foreach period $logic_periods_ns {
        if {$period >= $lowest} {
            lappend periods $period
        }
    }
    set periods [lsort -real -unique $periods]
    set timed [flows $periods $cores]
    dict for {period figures} $timed {
        if {[llength $figures] == 0} {
            puts "# flow at $period ns: failed"
        } else {
            puts [format "# flow at %s ns: setup slack %s ns, hold slack %s ns, clock to port %s ns" \
                $period [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns] \
                [dict get $figures clock_to_port_ns]]
        }
    }

    puts [format "%-16s %-8s %-15s %-16s %-10s %s" frame corner transistor_mhz with_delay_ns stated_mhz limit]
    dict for {key bound} $bounds {
        lassign $key bench corner
        set period [shortest_met $bound $timed]
        if {$period eq ""} {
            error "the flow meets at no period of its list from $bound ns for $bench at $corner"
        }
        set limit [expr {$period == $bound ? "transistors" : "logic"}]
        puts [format "%-16s %-8s %-15s %-16s %-10.1f %s" $bench $corner [dict get $highest $key] $bound \
            [expr {1.0e3 / $period}] $limit]
        puts [format "%s_%s_stated_mhz = %.1f" $bench $corner [expr {1.0e3 / $period}]]
    }
}

proc fmax::run_folder {out bench corner mhz} {
    return [file join $out spec $bench [format "%s_fclk_%.1f" $corner [expr {$mhz * 1.0e6}]]]
}

proc fmax::simulate {out cores} {
    variable root
    variable frequencies_mhz
    variable corners
    variable benches
    set clocks [join [lmap mhz $frequencies_mhz {format %ge6 $mhz}] ,]
    set command [list signoff sim records/fmax.toml {*}$benches --corner [join $corners ,] \
        --samples 0 --at fclk=$clocks -j $cores --out $out]
    puts "fmax: [join $command]"
    set log [file join [file dirname $out] fmax.log]
    # A run that breaks at a high clock is reported in the table, so the exit status
    # of the whole command is not the verdict; each run's codes are.
    catch {exec {*}$command >& $log}
    puts "fmax: runs in $out, log $log"
}

proc fmax::report {out} {
    variable frequencies_mhz
    variable corners
    variable benches
    set highest {}
    puts [format "%-16s %-8s %-12s %-14s %s" frame corner highest_mhz first_miss_mhz "at input"]
    foreach bench $benches {
        foreach corner $corners {
            set codes_by_mhz [dict create]
            foreach mhz $frequencies_mhz {
                set path [file join [run_folder $out $bench $corner $mhz] codes.txt]
                if {[catch {read_codes $path} codes]} {
                    puts "# $bench $corner $mhz MHz: $codes"
                    set codes {}
                }
                dict set codes_by_mhz $mhz $codes
                puts "# $bench $corner $mhz MHz: $codes"
            }
            lassign [highest $codes_by_mhz] top miss index
            if {$miss eq ""} {
                set miss "none"
                set where "-"
            } elseif {$index eq ""} {
                set where "run failed"
            } else {
                set where $index
            }
            puts [format "%-16s %-8s %-12s %-14s %s" $bench $corner $top $miss $where]
            puts "${bench}_${corner}_mhz = $top"
            lappend highest [list $bench $corner] $top
        }
    }
    return $highest
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $fmax::root
    set cores 4
    if {[info exists ::env(CORES)]} {
        set cores $::env(CORES)
    }
    if {[catch {
        if {[llength $argv] == 2 && [lindex $argv 0] eq "--read"} {
            set out [file normalize [lindex $argv 1]]
        } elseif {[llength $argv] == 0} {
            set out [file normalize build/fmax/runs]
            file delete -force $out
            file mkdir [file dirname $out]
            fmax::simulate $out $cores
        } else {
            error "usage: tclsh scripts/fmax.tcl ?--read DIR?"
        }
        fmax::logic [fmax::report $out] $cores
    } message]} {
        puts stderr "fmax: $message"
        exit 1
    }
}
