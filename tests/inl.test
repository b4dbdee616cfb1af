# Tests of the least-squares linearity measurement
package require tcltest
namespace import ::tcltest::*
set scratch [file join [file dirname [file normalize [info script]]] .. build tests inl]
file mkdir $scratch
configure -tmpdir $scratch
source [file join [file dirname [info script]] .. scripts inl.tcl]

set cases [file join [file dirname [info script]] cases]

# Eight inputs from -0.7 V to 0.7 V, 448 LSB apart at the ends
set inputs {-0.7 -0.5 -0.3 -0.1 0.1 0.3 0.5 0.7}

proc ideal_codes {slope} {
    set codes {}
    foreach vin $::inputs {
        lappend codes [expr {int(round(512 + $slope * $vin / $::inl::lsb_v))}]
    }
    return $codes
}

proc write_rows {codes} {
    set path [makeFile {} rows.txt]
    set channel [open $path w]
    foreach vin $::inputs code $codes {
        puts $channel "$vin $code"
    }
    close $channel
    return $path
}

proc measure_codes {codes} {
    lassign [inl::measure [write_rows $codes]] worst slope
    return [list [format %.4f $worst] [format %.4f $slope]]
}

test line-gives-zero {eight codes on a unit line} {
    measure_codes [ideal_codes 1.0]
} {0.0000 1.0000}

test gain-of-attenuated-array {an attenuated array shows as a slope above 1} {
    lassign [inl::measure [write_rows [ideal_codes 1.03125]]] worst slope
    expr {abs($slope - 1.03125) < 1e-9}
} 1

# A code moved by 3 at -0.1 V keeps 3 (1 - 1/8 - 64^2/688128) of its move
test one-code-moved-by-3 {known residual of a single outlier} {
    set codes [ideal_codes 1.0]
    lset codes 3 [expr {[lindex $codes 3] + 3}]
    lindex [measure_codes $codes] 0
} 2.6071

test outlier-down {the same outlier downwards gives the same figure} {
    set codes [ideal_codes 1.0]
    lset codes 3 [expr {[lindex $codes 3] - 3}]
    lindex [measure_codes $codes] 0
} 2.6071

test worst-first-order {worst of two unequal outliers, larger one first} {
    set codes [ideal_codes 1.0]
    lset codes 1 [expr {[lindex $codes 1] + 4}]
    lset codes 6 [expr {[lindex $codes 6] - 2}]
    set forward [lindex [measure_codes $codes] 0]
    set codes [ideal_codes 1.0]
    lset codes 1 [expr {[lindex $codes 1] - 2}]
    lset codes 6 [expr {[lindex $codes 6] + 4}]
    set backward [lindex [measure_codes $codes] 0]
    list $forward $backward
} {2.8571 2.8571}

test flat-line-fails {eight identical codes are no conversion} {
    list [catch {measure_codes {512 512 512 512 512 512 512 512}} message] $message
} {1 {codes do not rise with the input (slope 0.0000 codes/LSB)}}

test falling-line-fails {a swapped input sign fails} {
    catch {measure_codes [lreverse [ideal_codes 1.0]]}
} 1

test halved-slope {a halved step size shows as a slope of one half} {
    lindex [measure_codes [ideal_codes 0.5]] 1
} 0.5000

test missing-file-fails {a missing file is an error} {
    list [catch {inl::measure [file join $cases no_such_codes.txt]} message] \
        [string match "cannot read*" $message]
} {1 1}

test garbled-code-fails {a code that is no number is an error} {
    catch {inl::measure [file join $cases codes_garbled.txt]}
} 1

test short-file-fails {seven conversions where eight were run is an error} {
    list [catch {inl::measure [file join $cases codes_seven.txt]} message] $message
} [list 1 "expected 8 conversions in [file join $cases codes_seven.txt], got 7"]

test code-out-of-range-fails {a code above 1023 is an error} {
    set codes [ideal_codes 1.0]
    lset codes 7 1024
    catch {measure_codes $codes}
} 1

cleanupTests
