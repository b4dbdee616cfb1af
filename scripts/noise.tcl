#!/usr/bin/env tclsh
# Preamp input-referred noise, vin_uv, from the noise bench's result file

proc fail {message} {
    puts stderr "noise.tcl: $message"
    exit 1
}

proc finite {value} {
    expr {$value == $value && abs($value) < 1e300}
}

set folder .
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set folder $::env(SIGNOFF_DIR)
}
set path [file join $folder noise_result.txt]
if {![file readable $path]} {
    fail "cannot read $path"
}

# read name = value lines
set channel [open $path r]
set text [read $channel]
close $channel
foreach line [split $text \n] {
    if {[string trim $line] eq ""} {
        continue
    }
    if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
        fail "unparsed line in $path: $line"
    }
    if {![string is double -strict $value] || ![finite $value]} {
        fail "$name is not a number in $path: $value"
    }
    set field($name) $value
}

foreach name {onoise_total gain} {
    if {![info exists field($name)]} {
        fail "$name missing from $path"
    }
}
if {$field(onoise_total) <= 0} {
    fail "onoise_total must be positive, read $field(onoise_total)"
}
if {$field(gain) <= 0} {
    fail "gain must be positive, read $field(gain)"
}

# onoise_total is the output noise power in V^2, gain the differential |A| at 1 kHz
set vin_uv [expr {sqrt($field(onoise_total)) / $field(gain) * 1e6}]
puts [format "vin_uv = %.2f" $vin_uv]
