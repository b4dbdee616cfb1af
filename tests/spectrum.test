# Tests of the coherent sine spectrum
package require tcltest
namespace import ::tcltest::*
set scratch [file join [file dirname [file normalize [info script]]] .. build tests spectrum]
file mkdir $scratch
configure -tmpdir $scratch
set script [file join [file dirname [info script]] .. scripts spectrum.tcl]
source $script

set cases [file join [file dirname [info script]] cases]
set pi [expr {acos(-1.0)}]

# A 10-bit sine rounded to codes, amplitude in codes around mid-scale
proc quantised_sine {points cycles amplitude {offset 0.26}} {
    set samples {}
    for {set i 0} {$i < $points} {incr i} {
        set phase [expr {2 * $::pi * $cycles * $i / $points + $offset}]
        lappend samples [expr {round(511.5 + $amplitude * sin($phase))}]
    }
    return $samples
}

# An unrounded sine with second and third harmonics at the given levels in dBc
proc distorted_sine {points cycles hd2_dbc hd3_dbc} {
    set second [expr {400.0 * pow(10.0, $hd2_dbc / 20.0)}]
    set third [expr {400.0 * pow(10.0, $hd3_dbc / 20.0)}]
    set samples {}
    for {set i 0} {$i < $points} {incr i} {
        set phase [expr {2 * $::pi * $cycles * $i / $points}]
        lappend samples [expr {512.0 + 400.0 * sin($phase + 0.3)
            + $second * sin(2 * $phase + 1.1) + $third * sin(3 * $phase + 2.0)}]
    }
    return $samples
}

proc figure {figures name} {
    format %.2f [dict get $figures $name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_samples {samples} {
    set lines {"# frame code"}
    set i 0
    foreach sample $samples {
        lappend lines "$i $sample"
        incr i
    }
    return [makeFile [join $lines \n] samples.txt]
}

# 6.02 N + 1.76 dB for N = 10, less 0.02 dB for an amplitude of 511 rather than 512 codes
set ideal_sndr [expr {6.02 * 10 + 1.76}]

test ideal-4096 {an ideally quantised 10-bit sine over 4096 points, prime cycle count} {
    set figures [spectrum::analyse [quantised_sine 4096 409 511] 409]
    list [near [dict get $figures sndr_db] $ideal_sndr 0.5] \
        [near [dict get $figures enob] 10.0 0.1]
} {1 1}

# One record of 64 codes scatters by about 1.5 dB with the sine's phase, so the
# noise power is averaged over 16 phases within one sample step.
test ideal-64 {an ideally quantised 10-bit sine over 64 points, 7 cycles} {
    set noise 0.0
    for {set j 0} {$j < 16} {incr j} {
        set offset [expr {2 * $::pi * $j / 16 / 64}]
        set sndr [dict get [spectrum::analyse [quantised_sine 64 7 511 $offset] 7] sndr_db]
        set noise [expr {$noise + pow(10.0, -$sndr / 10.0) / 16}]
    }
    near [expr {-10.0 * log10($noise)}] $ideal_sndr 0.5
} 1

test half-amplitude {halving the amplitude costs 6 dB of SNDR} {
    near [dict get [spectrum::analyse [quantised_sine 4096 409 255.5] 409] sndr_db] \
        [expr {$ideal_sndr - 6.02}] 0.5
} 1

test third-above-second {planted -70 dBc third and -80 dBc second harmonics} {
    set figures [spectrum::analyse [distorted_sine 4096 409 -80 -70] 409]
    list [figure $figures hd3_dbc] [figure $figures hd2_dbc] \
        [figure $figures sfdr_dbc] [figure $figures sndr_db]
} {-70.00 -80.00 70.00 69.59}

test second-above-third {the same sizes swapped} {
    set figures [spectrum::analyse [distorted_sine 4096 409 -70 -80] 409]
    list [figure $figures hd3_dbc] [figure $figures hd2_dbc] \
        [figure $figures sfdr_dbc] [figure $figures sndr_db]
} {-80.00 -70.00 70.00 69.59}

# 1499 cycles put the second harmonic at bin 1098 and the third at bin 401
test folded-harmonics {harmonics beyond Nyquist fold back into the first zone} {
    set figures [spectrum::analyse [distorted_sine 4096 1499 -80 -70] 1499]
    list [figure $figures hd3_dbc] [figure $figures hd2_dbc] [list \
        [spectrum::fold 1499 2 4096] [spectrum::fold 1499 3 4096]]
} {-70.00 -80.00 {1098 401}}

test sixty-four-harmonics {the converter's record length, 7 cycles in 64} {
    set figures [spectrum::analyse [distorted_sine 64 7 -80 -70] 7]
    list [figure $figures hd3_dbc] [figure $figures hd2_dbc]
} {-70.00 -80.00}

test largest-bin-found {with no cycle count the largest bin is the tone} {
    dict get [spectrum::analyse [distorted_sine 64 7 -80 -70]] bin
} 7

test file-read-back {a file of codes gives the figures of the same list} {
    set samples [quantised_sine 64 7 455]
    set from_file [spectrum::measure [write_samples $samples] 64 7]
    set from_list [spectrum::analyse $samples 7]
    expr {[dict get $from_file sndr_db] == [dict get $from_list sndr_db]}
} 1

test command-prints-figures {the post-processing command prints the five figures} {
    set path [write_samples [distorted_sine 64 7 -80 -70]]
    set output [exec tclsh $script --points 64 --cycles 7 $path]
    regexp -all -line {^(sndr_db|sfdr_dbc|hd2_dbc|hd3_dbc|enob) = -?[0-9.]+$} $output
} 5

test wrong-bin-fails {a tone in another bin than the stated cycle count} {
    list [catch {spectrum::analyse [distorted_sine 64 7 -80 -70] 5} message] $message
} {1 {the largest tone is in bin 7, not in bin 5 of 64}}

test short-file-fails {63 samples where 64 were run} {
    list [catch {spectrum::measure [file join $cases sine_short.txt] 64 7} message] \
        [string match "expected 64 samples in *, got 63" $message]
} {1 1}

test missing-file-fails {a missing file is an error} {
    list [catch {spectrum::measure [file join $cases no_such_sine.txt] 64 7} message] \
        [string match "cannot read*" $message]
} {1 1}

test garbled-line-fails {a code that is no number} {
    list [catch {spectrum::measure [file join $cases sine_garbled.txt] 64 7} message] \
        [string match "*:22: value '9l7' is not a finite number" $message]
} {1 1}

test command-fails-on-garbled {the command exits non-zero on a garbled file} {
    catch {exec tclsh $script --points 64 --cycles 7 [file join $cases sine_garbled.txt]}
} 1

test missing-row-fails {an index that skips a row} {
    set path [makeFile "0 512\n1 600\n3 700" gap.txt]
    list [catch {spectrum::read_samples $path} message] \
        [string match "*index '3' where 2 was due" $message]
} {1 1}

test repeated-phases-fail {8 cycles in 64 samples repeat every 8 samples} {
    set samples [distorted_sine 64 8 -80 -70]
    list [catch {spectrum::analyse $samples 8} message] \
        [string match "*not coherent" $message]
} {1 1}

test odd-length-fails {a record that is no power of two} {
    catch {spectrum::analyse [distorted_sine 60 7 -80 -70] 7}
} 1

test flat-record-fails {a constant record holds no tone} {
    catch {spectrum::analyse [lrepeat 64 512] 7}
} 1

cleanupTests
