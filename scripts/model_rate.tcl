#!/usr/bin/env tclsh
# Conversions per CPU second of the model on the kept parameter file, both frames

set scripts [file dirname [file normalize [info script]]]
source [file join $scripts model.tcl]
source [file join $scripts cpu.tcl]

set parameters [file join $model::root tests cases model_parameters_tt.txt]
set out [file join $model::root build model_rate]
# the amplitude of model_sine at tt, -1 dBFS of 1.6 V times the attenuation 0.9827
set amplitude 0.70068

if {[catch {
    file mkdir $out
    foreach frame {default redundant} {
        set arguments [list +parameters=$parameters +points=$model::points +cycles=$model::cycles \
            +amplitude=$amplitude +codes=[file join $out codes_$frame.txt]]
        if {$frame eq "redundant"} {
            lappend arguments +redundant
        }
        set before [cpu::seconds]
        exec [model::binary] {*}$arguments >& [file join $out model_$frame.log]
        set seconds [expr {[cpu::seconds] - $before}]
        set count [llength [model::read_codes [file join $out codes_$frame.txt]]]
        puts [format "%s frame: %d conversions in %.2f CPU s" $frame $count $seconds]
        puts [format "conversions_per_cpu_second_%s = %.0f" $frame [expr {$count / max($seconds, 0.01)}]]
    }
} message]} {
    puts stderr "model_rate: $message"
    exit 1
}
