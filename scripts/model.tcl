#!/usr/bin/env tclsh
# Behavioural model benches: block runs at signoff's corner and seed, then the model
#   tclsh scripts/model.tcl sine             model_sine: sndr_db sfdr_dbc hd2_below_hd3_db enob,
#                                            and the same for the redundant frame as redundant_*
#   tclsh scripts/model.tcl agree            model_agree: agree_lsb against the transistor convert8
#   tclsh scripts/model.tcl fmax             fmax_default_mhz and fmax_redundant_mhz (not in CI)

set scripts [file dirname [file normalize [info script]]]
source [file join $scripts blocks.tcl]
source [file join $scripts line_departure.tcl]
source [file join $scripts spectrum.tcl]
source [file join $scripts fmax.tcl]

namespace eval model {
    variable root [file dirname $::scripts]
    # A prime number of cycles in the record, 1637/16384 of 1 MS/s is 99.91 kHz. With
    # 4096 codes the noise of a bin (about -94 dBc) hid the second harmonic.
    variable points 16384
    variable cycles 1637
    variable backoff_db 1.0
    variable vref_span 0.8
    # The fmax search takes the transistor run's clocks and converts these levels
    variable lsb_volts [expr {1.6 / 1024}]
    # Thresholds in LSB where a late step shows first: 0 (decision 1, after the sample),
    # +-256 (decision 2 after the default frame's C_8), 384 (decision 3), 240 (decision 2
    # of the redundant frame), +-96 (decision 6 after the 16 LSB step of C_4) and 112
    # (decision 7 after C_r)
    variable fmax_thresholds {0 256 -256 384 240 96 -96 112}
    variable fmax_offsets {-1.5 -1.0 -0.5 -0.25 0.25 0.5 1.0 1.5}
    # Each level follows a frame at the opposite end of the range, so the sample has to
    # track most of full scale.
    variable fmax_prelude 0.75
}

proc model::fail {message} {
    puts stderr "model.tcl: $message"
    exit 1
}

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; model benches run under signoff"
    }
    return $::env($name)
}

# The lines of a file that hold something, each as {line_number text}
proc model::lines {path} {
    set result {}
    set number 0
    foreach line [split [blocks::slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line ne ""} {
            lappend result [list $number $line]
        }
    }
    return $result
}

# Rows "name value" and "name index value" of the weights file, as a dict
proc model::read_weights {path} {
    set result [dict create]
    foreach entry [lines $path] {
        lassign $entry number line
        if {[regexp {^(w_[pn][ab])\s+([0-9])\s+(\S+)$} $line -> name bit value]} {
            dict set result $name $bit [line_departure::number $value "$path:$number"]
        } elseif {[regexp {^(\w+)\s+(\S+)$} $line -> name value]} {
            dict set result $name [line_departure::number $value "$path:$number"]
        } else {
            error "$path:$number: unparsed line '$line'"
        }
    }
    foreach name {w_pa w_pb w_na w_nb} {
        for {set bit 0} {$bit <= 9} {incr bit} {
            if {![dict exists $result $name $bit]} {
                error "$path holds no $name for bit $bit"
            }
        }
    }
    foreach name {attenuation_p attenuation_n ctop_p_ff ctop_n_ff} {
        if {![dict exists $result $name]} {
            error "$path holds no $name"
        }
    }
    return $result
}

# Rows "dac channel direction signal tau delay step" of the settling bench, as a dict of
# {tau delay} by channel and direction, from the rows of the difference (signal diff). The
# plates' own rows (p, n) are checked and left out. An up step raises top_p - top_n.
proc model::read_settling {path} {
    set result [dict create]
    set seen [dict create]
    foreach entry [lines $path] {
        lassign $entry number line
        if {[string index $line 0] eq "*"} {
            continue
        }
        set where "$path:$number"
        if {![regexp {^dac\s+(c8|[0-9])\s+(up|down)\s+(diff|p|n)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> \
                channel direction signal tau delay step]} {
            error "$where: unparsed line '$line'"
        }
        set tau [line_departure::number $tau $where]
        set delay [line_departure::number $delay $where]
        set step [line_departure::number $step $where]
        # The fit may put the delay below zero when the error first falls faster than its
        # tail, but never the 1/e point ahead of the logic edge.
        if {$tau <= 0 || $tau > 1e-7 || $delay + $tau <= 0 || $delay > 1e-7} {
            error "$where: tau $tau s and delay $delay s are no settling figures"
        }
        set rises [expr {($direction eq "up") != ($signal eq "n")}]
        if {$step == 0 || ($step > 0) != $rises} {
            error "$where: a step of $step V is no $direction step of $signal"
        }
        if {[dict exists $seen $channel $direction $signal]} {
            error "$where: a second $direction step of $signal for channel $channel"
        }
        dict set seen $channel $direction $signal 1
        if {$signal eq "diff"} {
            dict set result $channel $direction [list $tau [expr {max($delay, 0.0)}]]
        }
    }
    foreach channel {c8 0 1 2 3 4 5 6 7 8 9} {
        foreach direction {up down} {
            if {![dict exists $result $channel $direction]} {
                error "$path holds no $direction step of channel $channel"
            }
        }
    }
    return $result
}

# Rows of numbers with a given count of columns
proc model::read_columns {path columns} {
    set result {}
    foreach entry [lines $path] {
        lassign $entry number line
        if {[catch {llength $line} count] || $count != $columns} {
            error "$path:$number: expected $columns numbers, got '$line'"
        }
        set row {}
        foreach value $line {
            lappend row [line_departure::number $value "$path:$number"]
        }
        lappend result $row
    }
    if {[llength $result] < 3} {
        error "$path holds [llength $result] rows, expected a table"
    }
    return $result
}

# Piecewise-linear look-up in rows of {x y}, held flat beyond the ends
proc model::interpolate {rows x} {
    set first [lindex $rows 0]
    if {$x <= [lindex $first 0]} {
        return [lindex $first 1]
    }
    foreach previous [lrange $rows 0 end-1] next [lrange $rows 1 end] {
        lassign $previous x0 y0
        lassign $next x1 y1
        if {$x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $rows end 1]
}

# Factor over the DC on-resistance at the start of tracking, from the rows of tgate_track
# (time, then each side's final level, input, pin and plate). Each side's local time
# constant, -residue over its slope, gives the resistance that a single pole on c_top
# would need. Where a residue has fallen below 0.3 mV its slope is noise, so the last
# factor is kept. Returns rows {level time_ns factor}, levels rising, times 1 to 29 ns.
proc model::track_factors {rows ron c_top rsrc} {
    set cases {}
    set current {}
    foreach row $rows {
        if {[lindex $row 0] == 0 && [llength $current] > 0} {
            lappend cases $current
            set current {}
        }
        lappend current $row
    }
    if {[llength $current] > 0} {
        lappend cases $current
    }
    set by_level [dict create]
    foreach case $cases {
        if {[llength $case] < 61} {
            error "tgate_track: a case holds [llength $case] times, expected 61"
        }
        foreach offset {1 5} {
            set level [format %.3f [lindex $case 0 $offset]]
            set factor 1.0
            for {set j 1} {$j < 59} {incr j} {
                set time [lindex $case $j 0]
                set final [lindex $case $j $offset]
                set residue [expr {[lindex $case $j [expr {$offset + 3}]] - $final}]
                set before [expr {[lindex $case [expr {$j - 1}] [expr {$offset + 3}]] - $final}]
                set after [expr {[lindex $case [expr {$j + 1}] [expr {$offset + 3}]] - $final}]
                set step [expr {[lindex $case [expr {$j + 1}] 0] - [lindex $case [expr {$j - 1}] 0]}]
                set slope [expr {($after - $before) / $step}]
                if {abs($residue) > 3e-4 && $residue * $slope < 0} {
                    set tau [expr {-$residue / $slope}]
                    set plate [lindex $case $j [expr {$offset + 3}]]
                    set factor [expr {min(max(($tau / $c_top - $rsrc) / [interpolate $ron $plate], 0.5), 10.0)}]
                }
                if {$j % 2 == 0} {
                    dict lappend by_level $level [list [expr {round($time * 1e9)}] $factor]
                }
            }
        }
    }
    set result {}
    foreach level [lsort -real [dict keys $by_level]] {
        set sums [dict create]
        set counts [dict create]
        foreach entry [dict get $by_level $level] {
            lassign $entry time factor
            if {![dict exists $sums $time]} {
                dict set sums $time 0.0
            }
            dict incr counts $time
            dict set sums $time [expr {[dict get $sums $time] + $factor}]
        }
        foreach time [lsort -integer [dict keys $sums]] {
            lappend result [list $level $time [expr {[dict get $sums $time] / [dict get $counts $time]}]]
        }
    }
    return $result
}

# Block runs, each in a folder of its own under the run folder
proc model::blocks {folder} {
    variable root
    set benches [file join $root benches]
    set runs [file join $folder blocks]

    set weights_run [file join $runs cdac_weights]
    blocks::run [file join $benches cdac_weights.sp] $weights_run {attenuation_p attenuation_n}
    set weights [read_weights [file join $weights_run weights.txt]]

    set ron_run [file join $runs tgate_ron]
    blocks::run [file join $benches tgate_ron.sp] $ron_run {ron_max_ohm}
    set ron [read_columns [file join $ron_run ron.txt] 2]

    set track_run [file join $runs tgate_track]
    set track_figures [blocks::run [file join $benches tgate_track.sp] $track_run {s_delay_ns}]
    set track_rows [read_columns [file join $track_run track.txt] 9]
    set c_top [expr {([dict get $weights ctop_p_ff] + [dict get $weights ctop_n_ff]) / 2 * 1e-15}]
    set track [track_factors $track_rows $ron $c_top [environment SIGNOFF_RSRC]]

    set inject_run [file join $runs tgate_inject]
    blocks::run [file join $benches tgate_inject.sp] $inject_run {inject_slope_pct}
    set inject [read_columns [file join $inject_run inject_sides.txt] 4]

    set offset_run [file join $runs offset]
    set offset [dict get [blocks::run [file join $benches offset.sp] $offset_run {offset_mv}] offset_mv]

    set noise_run [file join $runs noise]
    blocks::run [file join $benches noise.sp] $noise_run {}
    set noise_text [exec env SIGNOFF_DIR=[file normalize $noise_run] \
        tclsh [file join $::scripts noise.tcl] << "" 2>@1]
    set noise_uv [dict_value [blocks::figures $noise_text] vin_uv "noise.tcl"]

    set settle_run [file join $runs cdac_settle]
    set settle_figures [blocks::run [file join $benches cdac_settle.sp] $settle_run {latch_delay_ns}]
    set settling [read_settling [file join $settle_run settle.txt]]

    set pole_run [file join $runs preamp_pole]
    set pole_figures [blocks::run [file join $benches preamp_pole.sp] $pole_run {preamp_tau_ns}]

    set charge_run [file join $runs input_charge]
    blocks::run [file join $benches input_charge.sp] $charge_run {side_capacitance_ff}
    lassign [line_departure::read_rows [file join $charge_run charge.txt]] inputs charges
    set departures [line_departure::residuals $inputs $charges]

    return [dict create weights $weights ron $ron track $track inject $inject offset_mv $offset \
        noise_uv $noise_uv charge_inputs $inputs charge_departures $departures \
        settling $settling preamp_tau [expr {[dict get $pole_figures preamp_tau_ns] * 1e-9}] \
        latch_delay [expr {[dict get $settle_figures latch_delay_ns] * 1e-9}]]
}

proc model::dict_value {values name what} {
    if {![dict exists $values $name]} {
        error "$what printed no $name"
    }
    return [dict get $values $name]
}

# The model's parameter file from the block figures
proc model::write_parameters {path figures} {
    set weights [dict get $figures weights]
    set seed 1
    if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
        set seed [expr {$::env(SIGNOFF_SEED) + 1}]
    }
    set channel [open $path w]
    puts $channel "vrefp [environment SIGNOFF_VREFP]"
    puts $channel "vrefn [environment SIGNOFF_VREFN]"
    puts $channel "rsrc [environment SIGNOFF_RSRC]"
    puts $channel "temperature [environment SIGNOFF_TEMP]"
    puts $channel "c_top_p [expr {[dict get $weights ctop_p_ff] * 1e-15}]"
    puts $channel "c_top_n [expr {[dict get $weights ctop_n_ff] * 1e-15}]"
    puts $channel "offset [expr {[dict get $figures offset_mv] * 1e-3}]"
    puts $channel "noise_rms [expr {[dict get $figures noise_uv] * 1e-6}]"
    puts $channel "ktc_scale 1"
    puts $channel "seed $seed"
    foreach name {w_pa w_pb w_na w_nb} {
        for {set bit 0} {$bit <= 9} {incr bit} {
            puts $channel "$name $bit [dict get $weights $name $bit]"
        }
    }
    for {set bit 0} {$bit <= 9} {incr bit} {
        lassign [dict get $figures settling $bit up] tau_up delay_up
        lassign [dict get $figures settling $bit down] tau_down delay_down
        puts $channel "dac_tau_up $bit $tau_up"
        puts $channel "dac_tau_down $bit $tau_down"
        puts $channel "dac_delay_up $bit $delay_up"
        puts $channel "dac_delay_down $bit $delay_down"
    }
    puts $channel "preamp_tau [dict get $figures preamp_tau]"
    puts $channel "latch_delay [expr {max([dict get $figures latch_delay], 0.0)}]"
    foreach row [dict get $figures ron] {
        puts $channel "ron [join $row]"
    }
    foreach row [dict get $figures track] {
        puts $channel "track_ron [join $row]"
    }
    foreach row [lsort -real -index 0 [dict get $figures inject]] {
        puts $channel "inject_p [lindex $row 0] [lindex $row 1]"
    }
    foreach row [lsort -real -index 2 [dict get $figures inject]] {
        puts $channel "inject_n [lindex $row 2] [lindex $row 3]"
    }
    foreach input [dict get $figures charge_inputs] departure [dict get $figures charge_departures] {
        puts $channel "charge $input $departure"
    }
    close $channel
}

# The sources that make built the model from, as paths from the project's root; the
# build keeps a copy of each under build/model/sources
proc model::sources {} {
    variable root
    set copies [file join $root build model sources]
    set result {}
    foreach folder [lsort [glob -nocomplain -types d -directory $copies *]] {
        foreach copy [lsort [glob -nocomplain -types f -directory $folder *]] {
            lappend result [file join [file tail $folder] [file tail $copy]]
        }
    }
    if {[llength $result] == 0} {
        error "no model sources under $copies, run make model"
    }
    return $result
}

# The model's binary from make, refused when its sources have changed since the build
proc model::binary {} {
    variable root
    set built [file join $root build model]
    set binary [file join $built convert_tb]
    if {![file executable $binary]} {
        error "no model binary $binary, run make model"
    }
    foreach source [sources] {
        set current [file join $root $source]
        if {![file readable $current] || [blocks::slurp [file join $built sources $source]] ne [blocks::slurp $current]} {
            error "$binary was built from another $source, run make model"
        }
    }
    return $binary
}

# A model log that reports an error or a fatal stop fails
proc model::check_log {log} {
    foreach line [split [blocks::slurp $log] \n] {
        if {[regexp -nocase {error|fatal} $line]} {
            error "the model reported '$line', see $log"
        }
    }
}

# Runs the model's conversion bench with plusargs
proc model::simulate {folder arguments {log_name model.log}} {
    set log [file join $folder $log_name]
    if {[catch {exec [binary] +parameters=[file join $folder parameters.txt] {*}$arguments >& $log} message]} {
        error "the model failed: $message, see $log"
    }
    check_log $log
}

# Codes of a "index code" or "input code" file, as a list of their second column
proc model::read_codes {path} {
    set codes {}
    foreach row [rows::read $path "two numbers"] {
        lassign $row number first code
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            error "$path:$number: '$code' is no 10-bit code"
        }
        lappend codes $code
    }
    return $codes
}

# Worst code difference between two lists of equal length
proc model::worst_difference {first second} {
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "[llength $first] codes against [llength $second]"
    }
    set worst 0
    foreach a $first b $second {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

# Both frames from the same parameters, the redundant frame's figures named redundant_*
proc model::sine {folder figures} {
    variable points
    variable cycles
    variable backoff_db
    variable vref_span
    set weights [dict get $figures weights]
    set attenuation [expr {([dict get $weights attenuation_p] + [dict get $weights attenuation_n]) / 2.0}]
    set amplitude [expr {$vref_span * $attenuation * pow(10.0, -$backoff_db / 20.0)}]
    puts [format "attenuation = %.5f" $attenuation]
    puts [format "amplitude_v = %.5f" $amplitude]
    foreach frame {default redundant} prefix {"" redundant_} {
        set codes [file join $folder codes_$frame.txt]
        set arguments [list +points=$points +cycles=$cycles +amplitude=$amplitude +codes=$codes]
        if {$frame eq "redundant"} {
            lappend arguments +redundant
        }
        simulate $folder $arguments model_$frame.log
        set result [spectrum::measure $codes $points $cycles]
        foreach name {sndr_db sfdr_dbc hd2_dbc hd3_dbc enob} {
            puts [format "%s%s = %.3f" $prefix $name [dict get $result $name]]
        }
        puts [format "%shd2_below_hd3_db = %.3f" $prefix [expr {[dict get $result hd3_dbc] - [dict get $result hd2_dbc]}]]
    }
}

# Levels of the fmax search in volts: each threshold's neighbours, each after a prelude
proc model::fmax_levels {} {
    variable fmax_thresholds
    variable fmax_offsets
    variable fmax_prelude
    variable lsb_volts
    set levels {}
    foreach threshold $fmax_thresholds {
        foreach offset $fmax_offsets {
            set level [expr {($threshold + $offset) * $lsb_volts}]
            lappend levels [expr {$level >= 0 ? -$fmax_prelude : $fmax_prelude}] $level
        }
    }
    return $levels
}

proc model::fmax {folder figures} {
    set fmax_clocks $fmax::frequencies_mhz
    set levels [file join $folder fmax_levels.txt]
    set channel [open $levels w]
    puts $channel [join [fmax_levels] \n]
    close $channel
    foreach frame {default redundant} {
        set codes_by_clock [dict create]
        foreach clock $fmax_clocks {
            set codes [file join $folder fmax_${frame}_$clock.txt]
            set arguments [list +levels=$levels +codes=$codes +clock_hz=[expr {$clock * 1e6}]]
            if {$frame eq "redundant"} {
                lappend arguments +redundant
            }
            simulate $folder $arguments fmax_${frame}_$clock.log
            dict set codes_by_clock $clock [read_codes $codes]
        }
        set reference [dict get $codes_by_clock [lindex $fmax_clocks 0]]
        foreach clock [lrange $fmax_clocks 1 end] {
            puts "# $frame frame at $clock MHz: worst [worst_difference $reference [dict get $codes_by_clock $clock]] LSB from 12 MHz"
        }
        set highest [lindex [fmax::highest $codes_by_clock] 0]
        if {$highest == [lindex $fmax_clocks end]} {
            puts "# the $frame frame passes the whole list, so its limit lies above $highest MHz"
        }
        puts "fmax_${frame}_mhz = $highest"
    }
}

proc model::agree {folder figures} {
    variable root
    set transistor_run [file join $folder convert8]
    blocks::run [file join $root benches convert8.sp] $transistor_run {supply_ua}
    set rows [rows::read [file join $transistor_run codes.txt] "input and code"]
    set levels [file join $folder levels.txt]
    set channel [open $levels w]
    set transistor_codes {}
    foreach row $rows {
        lassign $row number input code
        puts $channel [line_departure::number $input "convert8 input"]
        lappend transistor_codes $code
    }
    close $channel
    set codes [file join $folder codes.txt]
    simulate $folder [list +levels=$levels +codes=$codes]
    set model_codes [read_codes $codes]
    puts "transistor_codes = [llength $transistor_codes]"
    puts "# transistor codes: $transistor_codes"
    puts "# model codes:      $model_codes"
    puts "agree_lsb = [worst_difference $transistor_codes $model_codes]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    if {$mode ni {sine agree fmax} || [llength $argv] != 1} {
        model::fail "usage: model.tcl sine|agree|fmax"
    }
    if {[catch {
        set folder [file normalize [model::environment SIGNOFF_DIR]]
        set figures [model::blocks $folder]
        model::write_parameters [file join $folder parameters.txt] $figures
        puts [format "offset_mv = %.4f" [dict get $figures offset_mv]]
        puts [format "noise_uv = %.2f" [dict get $figures noise_uv]]
        puts [format "preamp_tau_ns = %.3f" [expr {[dict get $figures preamp_tau] * 1e9}]]
        puts [format "latch_delay_ns = %.3f" [expr {[dict get $figures latch_delay] * 1e9}]]
        foreach channel {c8 8 9 4} {
            foreach direction {up down} {
                lassign [dict get $figures settling $channel $direction] tau delay
                puts [format "dac_tau_%s_%s_ns = %.3f" $channel $direction [expr {$tau * 1e9}]]
                puts [format "dac_delay_%s_%s_ns = %.3f" $channel $direction [expr {$delay * 1e9}]]
            }
        }
        model::$mode $folder $figures
    } message]} {
        model::fail $message
    }
}
