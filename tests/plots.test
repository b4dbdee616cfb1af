# Tests of the datasheet plots
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests plots]
file mkdir $scratch
configure -tmpdir $scratch
source [file join $root scripts plots.tcl]
set plots::work [file join $root build tests plots_work]

# eight codes on a line of 640 codes/V through 512, one of them a code high
proc code_rows {} {
    set text ""
    foreach input {-0.7 -0.5 -0.3 -0.1 0.1 0.3 0.5 0.7} {
        set code [expr {round(512 + 640 * $input)}]
        if {$input == 0.3} {
            incr code
        }
        append text "$input $code\n"
    }
    return $text
}

test codes-line {the fitted line and a PNG from eight codes} {
    set png [file join $plots::work codes.png]
    file delete $png
    lassign [plots::codes [makeFile [code_rows] rows.txt] $png "caption"] slope intercept
    list [format %.1f $slope] [format %.3f $intercept] [file exists $png]
} {640.2 512.125 1}

test codes-missing {a missing file of codes fails} {
    catch {plots::codes [file join $scratch nowhere.txt] [file join $scratch codes.png] "caption"}
} 1

test codes-garbled {a code that is no number fails} {
    catch {plots::codes [makeFile "-0.7 64\n-0.5 x\n0.5 832\n0.7 960" rows.txt] \
        [file join $scratch codes.png] "caption"}
} 1

# an ideally quantised sine of 7 cycles in 64, 1 dB below full scale
test spectrum-ideal {an ideal sine's figures and a PNG} {
    set text ""
    for {set i 0} {$i < 64} {incr i} {
        set value [expr {512 + 511.5 * pow(10, -1 / 20.0) * sin(2 * acos(-1) * 7 * $i / 64)}]
        append text "$i [expr {int(floor($value))}]\n"
    }
    set png [file join $plots::work spectrum.png]
    file delete $png
    set figures [plots::spectrum [makeFile $text codes.txt] $png "caption" 64 7]
    list [expr {abs([dict get $figures sndr_db] - 61.0) < 2.0}] [file exists $png]
} {1 1}

test spectrum-wrong-count {a record shorter than stated fails} {
    catch {plots::spectrum [makeFile "0 512\n1 600" codes.txt] [file join $scratch s.png] "c" 64 7}
} 1

cleanupTests
