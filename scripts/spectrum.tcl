# Spectrum figures of a coherently sampled sine
#
# Reads "index value" rows (codes, or held voltages) from codes.txt in
# $SIGNOFF_DIR or the file named on the command line, and prints sndr_db,
# sfdr_dbc, hd2_dbc, hd3_dbc and enob.

source [file join [file dirname [file normalize [info script]]] rows.tcl]

namespace eval spectrum {
    variable floor_db -300.0
}

proc spectrum::read_samples {path} {
    set samples {}
    foreach row [rows::read $path "'index value'"] {
        lassign $row number index value
        if {![string is integer -strict $index] || $index != [llength $samples]} {
            error "$path:$number: index '$index' where [llength $samples] was due"
        }
        if {![string is double -strict $value] || !($value == $value && abs($value) < 1e300)} {
            error "$path:$number: value '$value' is not a finite number"
        }
        lappend samples [expr {double($value)}]
    }
    return $samples
}

# Radix-2 transform, returns the list of |X(k)|^2 for k = 0 to N/2
proc spectrum::power_bins {samples} {
    set n [llength $samples]
    set stages 0
    while {(1 << $stages) < $n} {
        incr stages
    }

    # bit-reversed order
    set re [lrepeat $n 0.0]
    set im [lrepeat $n 0.0]
    for {set i 0} {$i < $n} {incr i} {
        set reversed 0
        for {set bit 0} {$bit < $stages} {incr bit} {
            set reversed [expr {($reversed << 1) | (($i >> $bit) & 1)}]
        }
        lset re $reversed [lindex $samples $i]
    }

    # butterflies
    set pi [expr {acos(-1.0)}]
    for {set span 1} {$span < $n} {set span [expr {2 * $span}]} {
        for {set j 0} {$j < $span} {incr j} {
            set angle [expr {-$pi * $j / $span}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set top $j} {$top < $n} {incr top [expr {2 * $span}]} {
                set bottom [expr {$top + $span}]
                set br [lindex $re $bottom]
                set bi [lindex $im $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $top]
                set ai [lindex $im $top]
                lset re $top [expr {$ar + $tr}]
                lset im $top [expr {$ai + $ti}]
                lset re $bottom [expr {$ar - $tr}]
                lset im $bottom [expr {$ai - $ti}]
            }
        }
    }

    set powers {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        set r [lindex $re $k]
        set i [lindex $im $k]
        lappend powers [expr {$r * $r + $i * $i}]
    }
    return $powers
}

# Bin of harmonic order h of bin k, folded into the first Nyquist zone
proc spectrum::fold {k h n} {
    set bin [expr {($h * $k) % $n}]
    if {$bin > $n / 2} {
        set bin [expr {$n - $bin}]
    }
    return $bin
}

proc spectrum::gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

proc spectrum::decibels {ratio} {
    variable floor_db
    if {$ratio <= 0.0} {
        return $floor_db
    }
    return [expr {max($floor_db, 10.0 * log10($ratio))}]
}

# Figures of N samples holding the stated number of cycles; an empty cycle
# count takes the largest bin.
proc spectrum::analyse {samples {cycles {}}} {
    set n [llength $samples]
    if {$n < 8 || ($n & ($n - 1)) != 0} {
        error "need a power of two of at least 8 samples, got $n"
    }
    set powers [power_bins $samples]

    # One-sided power: every bin below Nyquist stands for two
    set half [expr {$n / 2}]
    set onesided {}
    for {set k 0} {$k <= $half} {incr k} {
        set weight [expr {($k == 0 || $k == $half) ? 1.0 : 2.0}]
        lappend onesided [expr {$weight * [lindex $powers $k]}]
    }

    set largest 1
    for {set k 2} {$k <= $half} {incr k} {
        if {[lindex $onesided $k] > [lindex $onesided $largest]} {
            set largest $k
        }
    }
    if {$cycles eq ""} {
        set cycles $largest
    } elseif {![string is integer -strict $cycles] || $cycles < 1 || $cycles >= $half} {
        error "cycle count '$cycles' is not between 1 and [expr {$half - 1}]"
    } elseif {$largest != $cycles} {
        error "the largest tone is in bin $largest, not in bin $cycles of $n"
    }
    if {[gcd $cycles $n] != 1} {
        error "$cycles cycles in $n samples repeat the same phases, so the record is not coherent"
    }

    set signal [lindex $onesided $cycles]
    if {$signal <= 0.0} {
        error "the record holds no signal"
    }
    set rest 0.0
    set spur 0.0
    for {set k 1} {$k <= $half} {incr k} {
        if {$k == $cycles} {
            continue
        }
        set power [lindex $onesided $k]
        set rest [expr {$rest + $power}]
        if {$power > $spur} {
            set spur $power
        }
    }

    set sndr [expr {-[decibels [expr {$rest / $signal}]]}]
    return [dict create \
        sndr_db $sndr \
        sfdr_dbc [expr {-[decibels [expr {$spur / $signal}]]}] \
        hd2_dbc [decibels [expr {[lindex $onesided [fold $cycles 2 $n]] / $signal}]] \
        hd3_dbc [decibels [expr {[lindex $onesided [fold $cycles 3 $n]] / $signal}]] \
        enob [expr {($sndr - 1.76) / 6.02}] \
        bin $cycles]
}

proc spectrum::measure {path points {cycles {}}} {
    set samples [read_samples $path]
    if {[llength $samples] != $points} {
        error "expected $points samples in $path, got [llength $samples]"
    }
    return [analyse $samples $cycles]
}

if {[info script] eq $::argv0} {
    set points {}
    set cycles {}
    set path {}
    set arguments $::argv
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --points { set arguments [lassign $arguments points] }
            --cycles { set arguments [lassign $arguments cycles] }
            default  { set path $option }
        }
    }
    if {![string is integer -strict $points]} {
        puts stderr "spectrum: usage: spectrum.tcl --points N ?--cycles M? ?FILE?"
        exit 1
    }
    if {$path eq ""} {
        if {[info exists ::env(SIGNOFF_DIR)]} {
            set path [file join $::env(SIGNOFF_DIR) codes.txt]
        } else {
            set path codes.txt
        }
    }
    if {[catch {spectrum::measure $path $points $cycles} figures]} {
        puts stderr "spectrum: $figures"
        exit 1
    }
    foreach name {sndr_db sfdr_dbc hd2_dbc hd3_dbc enob} {
        puts [format "%s = %.3f" $name [dict get $figures $name]]
    }
}
