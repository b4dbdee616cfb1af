# Coherent sine through the whole converter at one corner, with its spectrum figures,
# and the behavioural model on the same 64 inputs with its block runs at that corner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts model.tcl]

proc fail {message} {
    puts stderr "sine_transistors: $message"
    exit 1
}

set corner tt
if {[llength $::argv] == 1} {
    set corner [lindex $::argv 0]
} elseif {[llength $::argv] > 1} {
    fail "usage: sine_transistors.tcl ?CORNER?"
}
if {![regexp {^[A-Za-z0-9_]+$} $corner]} {
    fail "corner '$corner' is no corner name"
}

# One bench at the corner, printed as it ran
proc simulate {bench out} {
    global corner
    set command [list signoff sim signoff/necsar.toml $bench --corner $corner --samples 0 --out $out]
    puts [join $command]
    if {[catch {exec {*}$command 2>@1} output]} {
        puts $output
        fail "the $bench run at $corner failed"
    }
    puts $output
}

set out [file join build sine $corner]
simulate sine64 $out

# Figures again from the codes, so a run that printed none still fails here
set path [file join $out spec sine64 $corner codes.txt]
if {[catch {spectrum::measure $path 64 7} figures]} {
    fail $figures
}
puts ""
foreach name {sndr_db sfdr_dbc hd2_dbc hd3_dbc enob} {
    puts [format "  %-9s %8.2f" $name [dict get $figures $name]]
}
puts "  codes     $path"

# The same frames read below the LSB, threshold of the last decision plus the residue
set fine_path [file join $out spec sine64 $corner fine.txt]
if {[catch {spectrum::measure $fine_path 64 7} fine_figures]} {
    fail $fine_figures
}
puts ""
puts "  below the LSB, from the residue before the last decision"
foreach name {sndr_db sfdr_dbc hd2_dbc hd3_dbc enob} {
    puts [format "  %-9s %8.2f" $name [dict get $fine_figures $name]]
}
puts "  values    $fine_path"

# The model's block runs at this corner, and its own 4096-point figures
set model_out [file join $out model]
puts ""
simulate model_sine $model_out
set parameters [file join $model_out spec model_sine $corner parameters.txt]

# The transistor deck's frame j samples at edge 2 of its frame j + 1, 16.5 + 12 j clock
# periods from the start of its sine, and the model bench's code j at 30.5 + 12 j.
set delay_ns [expr {14 * 1e9 / 12e6}]
set image [model::binary]
set transistor_codes {}
foreach row [rows::read $path "frame and code"] {
    lappend transistor_codes [lindex $row 2]
}

# with the model's comparator and sampling noise, then without, as a transient has none
foreach {label noise} {"model" 1 "model without noise" 0} {
    set file [file join $out model parameters_$noise.txt]
    set text [blocks::slurp $parameters]
    if {!$noise} {
        regsub -line {^noise_rms .*$} $text {noise_rms 0} text
        regsub -line {^ktc_scale .*$} $text {ktc_scale 0} text
    }
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    set codes [file join $out model codes_$noise.txt]
    exec $image +parameters=$file +points=64 +cycles=7 +amplitude=0.698 +delay=$delay_ns +codes=$codes
    set model_figures [spectrum::measure $codes 64 7]
    set differing 0
    set worst 0
    foreach a $transistor_codes b [model::read_codes $codes] {
        if {$a != $b} {
            incr differing
        }
        set worst [expr {max($worst, abs($a - $b))}]
    }
    puts ""
    puts "  $label, same 64 inputs"
    foreach name {sndr_db sfdr_dbc hd2_dbc hd3_dbc enob} {
        puts [format "  %-9s %8.2f" $name [dict get $model_figures $name]]
    }
    puts "  codes differing from the transistors: $differing of 64, worst $worst"
}
