#!/usr/bin/env tclsh
# Behavioural model benches: block runs at signoff's corner and seed, then the model
#   tclsh scripts/model.tcl sine     model_sine: sndr_db sfdr_dbc hd2_below_hd3_db enob
#   tclsh scripts/model.tcl agree    model_agree: agree_lsb against the transistor convert8

set scripts [file dirname [file normalize [info script]]]
source [file join $scripts blocks.tcl]
source [file join $scripts line_departure.tcl]
source [file join $scripts spectrum.tcl]

namespace eval model {
    variable root [file dirname $::scripts]
    # A prime number of cycles in the record, 1637/16384 of 1 MS/s is 99.91 kHz. With
    # 4096 codes the noise of a bin (about -94 dBc) hid the second harmonic.
    variable points 16384
    variable cycles 1637
    variable backoff_db 1.0
    variable vref_span 0.8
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
        if {[regexp {^(w_[pn][ab])\s+([0-8])\s+(\S+)$} $line -> name bit value]} {
            dict set result $name $bit [line_departure::number $value "$path:$number"]
        } elseif {[regexp {^(\w+)\s+(\S+)$} $line -> name value]} {
            dict set result $name [line_departure::number $value "$path:$number"]
        } else {
            error "$path:$number: unparsed line '$line'"
        }
    }
    foreach name {w_pa w_pb w_na w_nb} {
        for {set bit 0} {$bit <= 8} {incr bit} {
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

    set charge_run [file join $runs input_charge]
    blocks::run [file join $benches input_charge.sp] $charge_run {side_capacitance_ff}
    lassign [line_departure::read_rows [file join $charge_run charge.txt]] inputs charges
    set departures [line_departure::residuals $inputs $charges]

    return [dict create weights $weights ron $ron inject $inject offset_mv $offset \
        noise_uv $noise_uv charge_inputs $inputs charge_departures $departures]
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
        for {set bit 0} {$bit <= 8} {incr bit} {
            puts $channel "$name $bit [dict get $weights $name $bit]"
        }
    }
    foreach row [dict get $figures ron] {
        puts $channel "ron [join $row]"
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

# Compiles the model with its conversion bench and runs it with plusargs
proc model::simulate {folder arguments} {
    variable root
    set image [file join $folder convert_tb.vvp]
    exec iverilog -g2012 -o $image \
        [file join $root model convert_tb.sv] \
        [file join $root model necsar_model.sv] \
        [file join $root rtl sar_logic.sv] 2>@1
    set log [file join $folder model.log]
    if {[catch {exec vvp -n $image +parameters=[file join $folder parameters.txt] {*}$arguments >& $log} message]} {
        error "the model failed: $message, see $log"
    }
    foreach line [split [blocks::slurp $log] \n] {
        if {[regexp -nocase {error|fatal} $line]} {
            error "the model reported '$line', see $log"
        }
    }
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

proc model::sine {folder figures} {
    variable points
    variable cycles
    variable backoff_db
    variable vref_span
    set weights [dict get $figures weights]
    set attenuation [expr {([dict get $weights attenuation_p] + [dict get $weights attenuation_n]) / 2.0}]
    set amplitude [expr {$vref_span * $attenuation * pow(10.0, -$backoff_db / 20.0)}]
    set codes [file join $folder codes.txt]
    simulate $folder [list +points=$points +cycles=$cycles +amplitude=$amplitude +codes=$codes]
    set result [spectrum::measure $codes $points $cycles]
    puts [format "attenuation = %.5f" $attenuation]
    puts [format "amplitude_v = %.5f" $amplitude]
    foreach name {sndr_db sfdr_dbc hd2_dbc hd3_dbc enob} {
        puts [format "%s = %.3f" $name [dict get $result $name]]
    }
    puts [format "hd2_below_hd3_db = %.3f" [expr {[dict get $result hd3_dbc] - [dict get $result hd2_dbc]}]]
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
    if {$mode ni {sine agree} || [llength $argv] != 1} {
        model::fail "usage: model.tcl sine|agree"
    }
    if {[catch {
        set folder [file normalize [model::environment SIGNOFF_DIR]]
        set figures [model::blocks $folder]
        model::write_parameters [file join $folder parameters.txt] $figures
        puts [format "offset_mv = %.4f" [dict get $figures offset_mv]]
        puts [format "noise_uv = %.2f" [dict get $figures noise_uv]]
        model::$mode $folder $figures
    } message]} {
        model::fail $message
    }
}
