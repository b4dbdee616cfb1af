#!/usr/bin/env tclsh
# The model under Icarus and under Verilator on the same parameter files, side by side
#   tclsh scripts/model_compare.tcl OUT FOLDER... [--seeds FOLDER...]
# Each FOLDER is a model_sine run folder (parameters.txt, command.log). Each one before
# --seeds is compared code for code with the noise off (a DC sweep and the sine, both
# frames) and on its figures with the noise on (both frames); each one after it on the
# default frame's figures with the noise on. Table rows go to standard output.

set scripts [file dirname [file normalize [info script]]]
source [file join $scripts model.tcl]
source [file join $scripts cpu.tcl]

namespace eval compare {
    variable root [file dirname $::scripts]
    variable sweep_points 512
}

proc compare::icarus {out} {
    variable root
    set image [file join $out icarus.vvp]
    if {![file exists $image]} {
        exec iverilog -g2012 -o $image {*}[lmap source [model::sources] {file join $root $source}] 2>@1
    }
    return [list vvp -n $image]
}

# One run; returns {codes cpu_seconds}
proc compare::run {command parameters codes arguments log} {
    set before [cpu::seconds]
    if {[catch {exec {*}$command +parameters=$parameters +codes=$codes {*}$arguments >& $log} message]} {
        error "$command failed: $message, see $log"
    }
    set seconds [expr {[cpu::seconds] - $before}]
    model::check_log $log
    return [list [model::read_codes $codes] $seconds]
}

# The parameter file with the comparator's noise and the plates' kT/C turned off
proc compare::quiet {source target} {
    set lines {}
    foreach line [split [string trimright [blocks::slurp $source] \n] \n] {
        if {[regexp {^(noise_rms|ktc_scale)\s} $line]} {
            continue
        }
        lappend lines $line
    }
    lappend lines "noise_rms 0" "ktc_scale 0"
    set channel [open $target w]
    puts $channel [join $lines \n]
    close $channel
}

proc compare::amplitude {folder} {
    set log [file join $folder command.log]
    if {![regexp -line {^amplitude_v = (\S+)$} [blocks::slurp $log] -> value]} {
        error "$log holds no amplitude_v"
    }
    return [line_departure::number $value $log]
}

proc compare::differing {first second} {
    if {[llength $first] != [llength $second]} {
        error "[llength $first] codes against [llength $second]"
    }
    set count 0
    foreach a $first b $second {
        incr count [expr {$a != $b}]
    }
    return $count
}

proc compare::folder {out folder icarus full} {
    variable sweep_points
    set label [file tail $folder]
    set work [file join $out $label]
    file mkdir $work
    set noisy [file join $folder parameters.txt]
    if {![file readable $noisy]} {
        error "cannot read $noisy"
    }
    set quiet [file join $work quiet.txt]
    quiet $noisy $quiet
    set verilator [list [model::binary]]
    set sine [list +points=$model::points +cycles=$model::cycles +amplitude=[amplitude $folder]]

    set levels [file join $work sweep.txt]
    set channel [open $levels w]
    for {set i 0} {$i < $sweep_points} {incr i} {
        puts $channel [expr {-0.8 + ($i + 0.37) * 1.6 / $sweep_points}]
    }
    close $channel

    set frames [expr {$full ? {default redundant} : {default}}]
    foreach frame $frames {
        set extra [expr {$frame eq "redundant" ? {+redundant} : {}}]
        if {$full} {
            foreach {input arguments} [list "DC sweep" [list +levels=$levels] sine $sine] {
                set tag [string map {" " _} $input]_$frame
                lassign [run $icarus $quiet [file join $work icarus_$tag.txt] [concat $arguments $extra] \
                    [file join $work icarus_$tag.log]] icarus_codes icarus_cpu
                lassign [run $verilator $quiet [file join $work verilator_$tag.txt] [concat $arguments $extra] \
                    [file join $work verilator_$tag.log]] verilator_codes verilator_cpu
                puts [format "| %s | %s | off | %s | %d of %d | | | | | %.1f | %.2f |" $label $frame $input \
                    [differing $icarus_codes $verilator_codes] [llength $icarus_codes] $icarus_cpu $verilator_cpu]
                flush stdout
            }
        }
        set tag noisy_$frame
        set icarus_path [file join $work icarus_$tag.txt]
        set verilator_path [file join $work verilator_$tag.txt]
        lassign [run $icarus $noisy $icarus_path [concat $sine $extra] [file join $work icarus_$tag.log]] \
            icarus_codes icarus_cpu
        lassign [run $verilator $noisy $verilator_path [concat $sine $extra] [file join $work verilator_$tag.log]] \
            verilator_codes verilator_cpu
        set figures {}
        foreach path [list $icarus_path $verilator_path] {
            lappend figures [spectrum::measure $path $model::points $model::cycles]
        }
        lassign $figures from_icarus from_verilator
        set cells {}
        foreach name {sndr_db hd3_dbc sfdr_dbc hd2_dbc} {
            lappend cells [format "%.2f / %.2f" [dict get $from_icarus $name] [dict get $from_verilator $name]]
        }
        puts [format "| %s | %s | on | sine | %d of %d | %s | %.1f | %.2f |" $label $frame \
            [differing $icarus_codes $verilator_codes] [llength $icarus_codes] [join $cells " | "] \
            $icarus_cpu $verilator_cpu]
        flush stdout
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: model_compare.tcl OUT FOLDER... \[--seeds FOLDER...\]"
        exit 1
    }
    if {[catch {
        set out [file normalize [lindex $argv 0]]
        file mkdir $out
        set icarus [compare::icarus $out]
        set full 1
        foreach argument [lrange $argv 1 end] {
            if {$argument eq "--seeds"} {
                set full 0
                continue
            }
            compare::folder $out [file normalize $argument] $icarus $full
        }
    } message]} {
        puts stderr "model_compare: $message"
        exit 1
    }
}
