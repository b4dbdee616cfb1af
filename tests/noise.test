#!/usr/bin/env tclsh
# Known answers and bad inputs for scripts/noise.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts noise.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] noise_test_[pid]]
file mkdir $scratch

# kT/C of 50 fF at 300 K, in uV
set ktc_uv [expr {sqrt(1.380649e-23 * 300.0 / 50e-15) * 1e6}]

proc fresh_folder {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write_result {folder text} {
    set channel [open [file join $folder noise_result.txt] w]
    puts -nonewline $channel $text
    close $channel
}

# run noise.tcl on a folder, return {exit code, output}
proc noise_tcl {folder} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh $::script 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    return [list $code $output]
}

proc vin_uv {folder} {
    lassign [noise_tcl $folder] code output
    if {$code != 0} {
        error "noise.tcl failed: $output"
    }
    if {![regexp {^vin_uv = (\S+)$} $output -> value]} {
        error "unparsed noise.tcl output: $output"
    }
    return $value
}

# run a case deck in its own folder, optionally with another resistor
proc run_case {deck folder {resistor ""}} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found"
    }
    set channel [open [file join $::cases $deck] r]
    set text [read $channel]
    close $channel
    if {$resistor ne ""} {
        if {[regsub {\.param rtest=\S+} $text ".param rtest=$resistor" text] != 1} {
            error "no rtest parameter in $deck"
        }
    }
    set channel [open [file join $folder case.sp] w]
    puts -nonewline $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b case.sp >& ngspice.log} message]
    cd $here
    if {$code != 0} {
        error "ngspice failed on $deck: $message"
    }
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# known answers from ngspice
test rc_100k {100 kOhm into 50 fF gives kT/C} -body {
    set folder [fresh_folder rc_100k]
    run_case rc_noise.sp $folder 100k
    set value [vin_uv $folder]
    list [near $value $ktc_uv 0.01] $value
} -match glob -result {1 *}

test rc_1meg {1 MOhm into 50 fF gives the same kT/C} -body {
    set folder [fresh_folder rc_1meg]
    run_case rc_noise.sp $folder 1meg
    set value [vin_uv $folder]
    list [near $value $ktc_uv 0.01] $value
} -match glob -result {1 *}

test rc_gain2 {a gain of 2 ahead of the resistor halves the referred figure} -body {
    set folder [fresh_folder rc_gain2]
    run_case rc_noise_gain2.sp $folder
    set value [vin_uv $folder]
    list [near $value [expr {$ktc_uv / 2}] 0.01] $value
} -match glob -result {1 *}

# known answers from files
test file_gain1 {8.2839e-8 V^2 at unit gain is 287.8 uV} -body {
    set folder [fresh_folder file_gain1]
    write_result $folder "onoise_total = 8.2839e-08\ngain = 1\n"
    near [vin_uv $folder] 287.82 0.001
} -result 1

test file_gain2 {the same noise at a gain of 2 is 143.9 uV} -body {
    set folder [fresh_folder file_gain2]
    write_result $folder "gain = 2\nonoise_total = 8.2839e-08\n"
    near [vin_uv $folder] 143.91 0.001
} -result 1

# bad inputs must fail
test missing_file {no result file fails} -body {
    set folder [fresh_folder missing_file]
    lassign [noise_tcl $folder] code output
    list $code [string match "*cannot read*" $output]
} -result {1 1}

test garbled_number {a garbled number fails} -body {
    set folder [fresh_folder garbled_number]
    write_result $folder "onoise_total = 8.28x-08\ngain = 5\n"
    lassign [noise_tcl $folder] code output
    list $code [string match "*not a number*" $output]
} -result {1 1}

test missing_gain {a missing gain fails} -body {
    set folder [fresh_folder missing_gain]
    write_result $folder "onoise_total = 8.28e-08\n"
    lassign [noise_tcl $folder] code output
    list $code [string match "*gain missing*" $output]
} -result {1 1}

test empty_value {an empty value, as ngspice writes for a missing vector, fails} -body {
    set folder [fresh_folder empty_value]
    write_result $folder "onoise_total = \ngain = 5\n"
    lassign [noise_tcl $folder] code output
    list $code [string match "*unparsed*" $output]
} -result {1 1}

test zero_gain {a zero gain fails} -body {
    set folder [fresh_folder zero_gain]
    write_result $folder "onoise_total = 8.28e-08\ngain = 0\n"
    lassign [noise_tcl $folder] code output
    list $code [string match "*gain must be positive*" $output]
} -result {1 1}

# Counts are read before cleanupTests, which clears them.
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
file delete -force $scratch
if {$failed > 0 || $skipped > 0} {
    exit 1
}
