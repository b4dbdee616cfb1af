# Datasheet plots: the model's spectrum and the transistor codes of convert8, each
# captioned with the run that made it
#   tclsh scripts/plots.tcl            runs both benches at tt and writes doc/*.png

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval plots {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable size "640,400"
    # data and gnuplot scripts, never beside the pictures
    variable work [file join $root build plots]
}

proc plots::gnuplot {script folder} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on the PATH"
    }
    set path [file join $folder plot.gp]
    set channel [open $path w]
    puts $channel $script
    close $channel
    exec gnuplot $path 2>@1
}

proc plots::check_png {path} {
    if {![file exists $path] || [file size $path] < 1000} {
        error "gnuplot wrote no picture to $path"
    }
    set channel [open $path rb]
    set magic [read $channel 4]
    close $channel
    if {$magic ne "\x89PNG"} {
        error "$path is not a PNG"
    }
}

proc plots::quote {text} {
    return "\"[string map {\" \\\" \n \\n} $text]\""
}

# Spectrum in dB against the tone, from "index code" rows
proc plots::spectrum {codes png caption points cycles} {
    variable size
    set figures [spectrum::measure $codes $points $cycles]
    set bins [spectrum::power_bins [spectrum::read_samples $codes]]
    set signal [lindex $bins $cycles]
    variable work
    set folder $work
    file mkdir $folder
    set data [file join $folder [file rootname [file tail $png]].dat]
    set channel [open $data w]
    for {set k 1} {$k < [llength $bins]} {incr k} {
        set ratio [expr {max([lindex $bins $k] / $signal, 1e-16)}]
        puts $channel [format "%.6f %.3f" [expr {double($k) / $points}] [expr {10.0 * log10($ratio)}]]
    }
    close $channel
    set label [format "SNDR %.1f dB, SFDR %.1f dBc, HD2 %.1f dBc, HD3 %.1f dBc, ENOB %.2f" \
        [dict get $figures sndr_db] [dict get $figures sfdr_dbc] [dict get $figures hd2_dbc] \
        [dict get $figures hd3_dbc] [dict get $figures enob]]
    gnuplot [join [list \
        "set terminal pngcairo size $size font ',9' noenhanced" \
        "set output [quote $png]" \
        "set title [quote $caption]" \
        "set xlabel 'frequency / sample rate'" \
        "set ylabel 'dB against the tone'" \
        "set yrange \[-140:5\]" \
        "set xrange \[0:0.5\]" \
        "set grid" \
        "set key off" \
        "set label 1 [quote $label] at graph 0.02, graph 0.95 front" \
        "plot [quote $data] using 1:(-140):(0):(\$2 + 140) with vectors nohead lc rgb '#1f4e79'"] \n] $folder
    check_png $png
    return $figures
}

# Codes against the differential input with the least-squares line, and the
# residuals in LSB below, from "input code" rows
proc plots::codes {rows png caption} {
    variable size
    lassign [line_departure::read_rows $rows] inputs codes
    lassign [line_departure::fit $inputs $codes] slope intercept
    set residuals [line_departure::residuals $inputs $codes]
    variable work
    set folder $work
    file mkdir $folder
    set data [file join $folder [file rootname [file tail $png]].dat]
    set channel [open $data w]
    foreach input $inputs code $codes residual $residuals {
        puts $channel [format "%.4f %.0f %.4f" $input $code $residual]
    }
    close $channel
    set gain [expr {$slope * $line_departure::lsb_v}]
    gnuplot [join [list \
        "set terminal pngcairo size $size font ',9' noenhanced" \
        "set output [quote $png]" \
        "set multiplot layout 2,1 title [quote $caption]" \
        "set grid" \
        "set key top left" \
        "set ylabel 'code'" \
        "set xrange \[-0.8:0.8\]" \
        "set yrange \[0:1023\]" \
        "plot [quote $data] using 1:2 with points pt 7 ps 1 title 'codes', $intercept + $slope * x title [quote [format {line, %.4f codes/LSB} $gain]]" \
        "set xlabel 'differential input (V)'" \
        "set ylabel 'residual (LSB)'" \
        "set yrange \[-1:1\]" \
        "set key off" \
        "plot [quote $data] using 1:3 with linespoints pt 7 ps 1" \
        "unset multiplot"] \n] $folder
    check_png $png
    return [list $slope $intercept]
}

proc plots::run {command} {
    puts [join $command]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "[join $command] failed: $output"
    }
    puts $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $plots::root
    if {[catch {
        set out [file join build plots]
        set command [list signoff sim signoff/necsar.toml model_sine --corner tt --samples 0 --out [file join $out model_sine]]
        plots::run $command
        plots::spectrum [file join $out model_sine spec model_sine tt codes_default.txt] doc/model_spectrum.png \
            "necsar behavioural model at tt, $model::points codes, $model::cycles cycles\n[join $command]" \
            $model::points $model::cycles

        set command [list signoff sim signoff/necsar.toml convert8 --corner tt --out [file join $out convert8]]
        plots::run $command
        plots::codes [file join $out convert8 spec convert8 tt codes.txt] doc/convert8_codes.png \
            "necsar on transistors at tt, extracted comparator, gates and arrays\n[join $command]"
    } message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
