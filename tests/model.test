# Tests of the behavioural model, its parameter file and the block runs that feed it
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests model]
file mkdir $scratch
configure -tmpdir $scratch
source [file join $root scripts model.tcl]

set cases [file join $root tests cases]
set lsb [expr {1.6 / 1024}]

# model, as make built it
set image [model::binary]

# units of each channel's half: C_0 to C_7, C_8m and C_r
set channel_units {1 2 4 8 16 32 64 128 240 16}

# ideal weights, each half its units over 1024 of the reference span
proc ideal_parameters {args} {
    set lines {}
    foreach name {w_pa w_pb w_na w_nb} {
        for {set bit 0} {$bit <= 9} {incr bit} {
            lappend lines "$name $bit [expr {[lindex $::channel_units $bit] / 1024.0}]"
        }
    }
    return [join [concat $lines $args] \n]
}

# codes of the model for differential DC levels, with a parameter file's text and plusargs
proc convert {levels parameters args} {
    set parameter_path [makeFile $parameters parameters.txt]
    set level_path [makeFile [join $levels \n] levels.txt]
    set code_path [file join $::scratch codes.txt]
    file delete $code_path
    exec $::image +parameters=$parameter_path +levels=$level_path +codes=$code_path {*}$args
    return [model::read_codes $code_path]
}

# differential levels in LSB
proc levels {values} {
    set result {}
    foreach value $values {
        lappend result [expr {$value * $::lsb}]
    }
    return $result
}

# levels a quarter LSB above a transition, so that any shift of a quarter LSB shows
proc above {codes} {
    set levels {}
    foreach code $codes {
        lappend levels [expr {($code - 512 + 0.25) * $::lsb}]
    }
    return $levels
}

test ideal-codes {ideal weights put each level a quarter LSB into its code} {
    convert [above {1 64 300 511 512 513 900 1022}] [ideal_parameters]
} {1 64 300 511 512 513 900 1022}

test ideal-codes-redundant {the redundant frame gives the same codes} {
    convert [above {1 64 300 511 512 513 607 608 900 1022}] [ideal_parameters] +redundant
} {1 64 300 511 512 513 607 608 900 1022}

test no-parameter-file {with no parameter file the model is the ideal converter} {
    set level_path [makeFile [join [above {3 256 511 512 767 1020}] \n] levels.txt]
    set code_path [file join $::scratch codes.txt]
    file delete $code_path
    exec $::image +levels=$level_path +codes=$code_path +clock_hz=40e6
    model::read_codes $code_path
} {3 256 511 512 767 1020}

# Decision 2 of the redundant frame corrects a wrong decision within 16 LSB of T1 = 240:
# 224.5 and 255.5 keep their codes, 223.5 and 256.5 end one code off, at the window's edge.
test wrong-decision-redundant {a wrong decision 2 is corrected inside the window only} {
    convert [levels {224.5 255.5 223.5 256.5}] [ideal_parameters] +redundant +wrong_decision=2
} {736 767 736 767}

test wrong-decision-binary {a wrong decision 6 of the redundant frame is not corrected} {
    convert [levels {95.5 96.5}] [ideal_parameters] +redundant +wrong_decision=6
} {608 607}

test no-wrap {inputs beyond the range give the end codes} {
    convert {-1.2 -0.81 0.81 1.2} [ideal_parameters]
} {0 0 1023 1023}

test half-weights {weights of half size double the code's distance from 512} {
    set parameters [ideal_parameters]
    regsub -all {(w_\w\w \d) (\S+)} $parameters {\1 [expr {\2 / 2.0}]} parameters
    convert [list [expr {100.25 * $lsb}] [expr {-99.75 * $lsb}]] [subst $parameters]
} {712 312}

test offset-sign {an offset of +0.5 LSB moves every transition up past the level} {
    convert [above {100 512 900}] [ideal_parameters "offset [expr {$lsb * 0.5}]"]
} {99 511 899}

test injection-side {+1 LSB injected on the P side alone raises the code by one} {
    convert [above {100 512 900}] [ideal_parameters "inject_p 0.4 $lsb" "inject_p 1.4 $lsb"]
} {101 513 901}

test injection-n-side {+1 LSB injected on the N side alone lowers the code by one} {
    convert [above {100 512 900}] [ideal_parameters "inject_n 0.4 $lsb" "inject_n 1.4 $lsb"]
} {99 511 899}

# A charge departure of q at vd shifts the differential sample by q / C_side.
test charge-shift {a charge departure of one LSB of charge raises the code by one} {
    set charge [expr {5.0e-12 * $lsb}]
    convert [above {100 512 900}] [ideal_parameters "c_top_p 5e-12" "c_top_n 5e-12" \
        "charge -1.0 $charge" "charge 1.0 $charge"]
} {101 513 901}

# Ten kOhm on 5.7 pF gives 57 ns, so 166 ns of tracking from 0 reaches 94.6 % of a
# step of 0.2 V (121.0 LSB), where an ideal gate reaches 128 and twice the time
# constant 98.2.
test tracking-lag {a slow gate tracks a step to 1 - exp(-T / tau)} {
    set codes [convert {0 0 0 0.2} [ideal_parameters "c_top_p 5.7e-12" "c_top_n 5.7e-12" \
        "rsrc 100" "ron 0.0 9900" "ron 1.8 9900"]]
    lindex $codes 3
} 633

# Half the resistance with a factor of 2 over the whole table gives the same 10 kOhm.
test track-factor {the start-of-tracking factor multiplies the on-resistance} {
    set factors {}
    foreach level {0.4 1.4} {
        foreach time {0 100} {
            lappend factors "track_ron $level $time 2"
        }
    }
    set codes [convert {0 0 0 0.2} [ideal_parameters "c_top_p 5.7e-12" "c_top_n 5.7e-12" \
        "rsrc 100" "ron 0.0 4950" "ron 1.8 4950" {*}$factors]]
    lindex $codes 3
} 633

test track-factor-times-fall {a level whose times do not match the first level's stops the model} {
    list [catch {convert {0} [ideal_parameters "track_ron 0.5 0 1" "track_ron 0.5 10 1" \
        "track_ron 1.0 0 1" "track_ron 1.0 20 1"]} message] [string match "*other times*" $message]
} {1 1}

test track-factor-short-level {a level with fewer times than the first stops the model} {
    list [catch {convert {0} [ideal_parameters "track_ron 0.5 0 1" "track_ron 0.5 10 1" \
        "track_ron 1.0 0 1"]} message] [string match "*has 1 times, not 2*" $message]
} {1 1}

test track-factor-not-positive {a factor of zero stops the model} {
    catch {convert {0} [ideal_parameters "track_ron 0.5 0 0"]}
} 1

# tgate_track rows of two cases on a single pole of (400 f + 100) * 7 pF, f = 1.5 on the
# P side and 3 on the N side, so the factors come back per level
proc track_rows {factor_p factor_n} {
    set rows {}
    foreach case {0 1} {
        for {set j 0} {$j <= 60} {incr j} {
            set time [expr {$j * 0.5e-9}]
            set tau_p [expr {(400.0 * $factor_p + 100.0) * 7e-12}]
            set tau_n [expr {(400.0 * $factor_n + 100.0) * 7e-12}]
            set final_p [expr {$case == 0 ? 1.2 : 0.8}]
            set final_n [expr {$case == 0 ? 0.6 : 1.0}]
            set plate_p [expr {$final_p - 0.5 * exp(-$time / $tau_p)}]
            set plate_n [expr {$final_n + 0.5 * exp(-$time / $tau_n)}]
            lappend rows [list $time $final_p $final_p $final_p $plate_p $final_n $final_n $final_n $plate_n]
        }
    }
    return $rows
}

test track-factors-known {a single pole gives back its factor at each level and time} {
    set table [model::track_factors [track_rows 1.5 3.0] {{0.0 400} {1.8 400}} 7e-12 100]
    list [llength $table] [lindex $table 0 0] [lindex $table 0 1] [format %.2f [lindex $table 0 2]] \
        [lindex $table end 0] [lindex $table end 1] [format %.2f [lindex $table end 2]] \
        [format %.2f [lindex $table 29 2]] [format %.2f [lindex $table 58 2]]
} {116 0.600 1 3.00 1.200 29 1.50 1.50 3.00}

test track-factors-short-case {a case cut short fails} {
    catch {model::track_factors [lrange [track_rows 1.5 3.0] 0 80] {{0.0 400} {1.8 400}} 7e-12 100}
} 1

test unknown-parameter-fails {a parameter file with an unknown name stops the model} {
    list [catch {convert {0} [ideal_parameters "gain 2"]} message] \
        [string match *unknown* $message]
} {1 1}

test table-must-rise {a table whose levels fall stops the model} {
    list [catch {convert {0} [ideal_parameters "ron 1.0 100" "ron 0.5 200"]} message] \
        [string match "*does not rise*" $message]
} {1 1}

# weights file of the cdac_weights bench
proc weights_text {} {
    set lines {"attenuation_p 0.98" "attenuation_n 0.97" "ctop_p_ff 5600" "ctop_n_ff 5610"}
    foreach name {w_pa w_pb w_na w_nb} {
        for {set bit 0} {$bit <= 9} {incr bit} {
            lappend lines "$name $bit [expr {[lindex $::channel_units $bit] / 1024.0}]"
        }
    }
    return [join $lines \n]
}

test weights-read {the weights file gives each half and the attenuation of each side} {
    set weights [model::read_weights [makeFile [weights_text] weights.txt]]
    list [dict get $weights w_pa 8] [dict get $weights w_nb 9] [dict get $weights w_nb 0] \
        [dict get $weights attenuation_p] [dict get $weights attenuation_n]
} {0.234375 0.015625 0.0009765625 0.98 0.97}

test weights-forty {all 40 halves are read, ten channels of four} {
    set weights [model::read_weights [makeFile [weights_text] weights.txt]]
    set count 0
    foreach name {w_pa w_pb w_na w_nb} {
        incr count [dict size [dict get $weights $name]]
    }
    set count
} 40

test weights-missing-bit {a weights file without one half fails} {
    set text [regsub {\nw_pb 8 \S+} [weights_text] {}]
    list [catch {model::read_weights [makeFile $text weights.txt]} message] $message
} [list 1 "[file join $scratch weights.txt] holds no w_pb for bit 8"]

test weights-missing-c-r {a weights file without C_r's half fails} {
    set text [regsub {\nw_na 9 \S+} [weights_text] {}]
    list [catch {model::read_weights [makeFile $text weights.txt]} message] $message
} [list 1 "[file join $scratch weights.txt] holds no w_na for bit 9"]

test weights-channel-ten {a weights line of a channel that does not exist fails} {
    catch {model::read_weights [makeFile "[weights_text]\nw_pa 10 0.1" weights.txt]}
} 1

test weights-garbled {a weights file with a word for a number fails} {
    set text [string map {"w_na 3 0.0078125" "w_na 3 many"} [weights_text]]
    catch {model::read_weights [makeFile $text weights.txt]}
} 1

# settling rows of the cdac_settle bench, a tt run
proc settle_text {args} {
    string map $args [blocks::slurp [file join $::cases model_settle_known.txt]]
}

proc settle_error {text} {
    catch {model::read_settling [makeFile $text settle.txt]} message
    return $message
}

# The plates' rows differ from the difference's (c8 up: p 0.773 ns, n 1.028 ns), and a
# negative delay is taken as none.
test settling-read {each channel's tau and delay in both directions, from the difference} {
    set settling [model::read_settling [file join $cases model_settle_known.txt]]
    list [dict get $settling 7 up] [dict get $settling 7 down] [dict get $settling c8 up] \
        [dict get $settling 4 down] [dict get $settling 0 down] [lsort [dict keys $settling]]
} {{1.13064e-9 0.0} {8.9454e-10 3.6016e-10} {5.899e-10 4.032e-10} {8.753e-10 0.0}\
 {4.332e-10 3.314e-10} {0 1 2 3 4 5 6 7 8 9 c8}}

test settling-missing-direction {a settling file without C_7's falling difference fails} {
    list [catch {model::read_settling [file join $cases model_settle_no_down.txt]} message] \
        [string match "*holds no down step of channel 7" $message]
} {1 1}

test settling-missing-channel {a settling file without C_r fails} {
    list [catch {model::read_settling [file join $cases model_settle_no_c_r.txt]} message] \
        [string match "*holds no up step of channel 9" $message]
} {1 1}

test settling-garbled {a settling file with a garbled number fails} {
    list [catch {model::read_settling [file join $cases model_settle_garbled.txt]} message] \
        [string match "*1.0o805E-09*not a number" $message]
} {1 1}

test settling-old-rows {a row without direction and signal fails} {
    string match "*unparsed line*" [settle_error "[settle_text]\ndac 5 1.0906E-09 3.414E-10 0.0492196"]
} 1

test settling-negative-tau {a tau that is not positive fails} {
    string match "*no settling figures" [settle_error [settle_text "dac 5 up diff 1.09028E-09" "dac 5 up diff -1.09028E-09"]]
} 1

test settling-early {a 1/e point ahead of the logic edge fails} {
    string match "*no settling figures" [settle_error [settle_text "-4.9135E-10 -0.0123049" "-9.5E-10 -0.0123049"]]
} 1

# a swapped sign on the difference of a down step, and on N of an up step
test settling-sign {a step against its direction fails} {
    list [string match "*no down step of diff" [settle_error [settle_text "3.6016E-10 -0.196875" "3.6016E-10 0.196875"]]] \
        [string match "*no up step of n" [settle_error [settle_text "-2.7162E-10 -0.0984381" "-2.7162E-10 0.0984381"]]]
} {1 1}

test settling-twice {a second row of the same step fails} {
    string match "*second up step of diff for channel 7" \
        [settle_error "[settle_text]\ndac 7 up diff 1.13064E-09 -1.934E-11 0.196877"]
} 1

# The parameter file takes the difference's figures, channel by channel and direction.
test settling-parameters {the parameter file carries each direction's tau and delay} -setup {
    set saved [array get ::env SIGNOFF_*]
    array set ::env {SIGNOFF_VREFP 1.3 SIGNOFF_VREFN 0.5 SIGNOFF_RSRC 100 SIGNOFF_TEMP 27}
} -body {
    set weights [dict create ctop_p_ff 80 ctop_n_ff 80]
    foreach name {w_pa w_pb w_na w_nb} {
        for {set bit 0} {$bit <= 9} {incr bit} {
            dict set weights $name $bit [expr {[lindex $channel_units $bit] / 1024.0}]
        }
    }
    set figures [dict create weights $weights offset_mv 0 noise_uv 0 preamp_tau 1e-9 latch_delay 2e-10 \
        ron {} track {} inject {} charge_inputs {} charge_departures {} \
        settling [model::read_settling [file join $cases model_settle_known.txt]]]
    set path [file join $scratch parameters.txt]
    model::write_parameters $path $figures
    set lines [split [blocks::slurp $path] \n]
    list [lsearch -all -inline -regexp $lines {^dac_\w+ 7 }] [llength [lsearch -all -regexp $lines {^dac_}]]
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -result {{{dac_tau_up 7 1.13064e-9} {dac_tau_down 7 8.9454e-10} {dac_delay_up 7 0.0}\
 {dac_delay_down 7 3.6016e-10}} 40}

# Settling: C_8 (channels 8 and 9) of tau = 41.667 ns / ln 64 leaves 256/64 = 4 LSB of its
# step at decision 2, so the threshold of 256 acts as 252. An input 2.75 LSB below it
# then takes b2 = 1 and the code 768, one 4.75 LSB below is right. Half or twice the
# residue moves one of the two.
set tau_4lsb [expr {41.6667e-9 / log(64.0)}]

# a settling figure for both directions of a channel
proc both {name channel value} {
    return [list "${name}_up $channel $value" "${name}_down $channel $value"]
}

test settle-residue {an unsettled MSB leaves a residue of 4 LSB at decision 2} {
    convert [levels {251.25 253.25}] [ideal_parameters {*}[both dac_tau 8 $tau_4lsb] {*}[both dac_tau 9 $tau_4lsb]]
} {763 768}

test settle-preamp {the preamp's pole alone leaves the same residue} {
    convert [levels {251.25 253.25}] [ideal_parameters "preamp_tau $tau_4lsb"]
} {763 768}

# In series, equal poles leave (1 + t/tau) e^(-t/tau), 20.6 LSB, and a preamp pole of half
# the DAC's leaves (tau e^(-t/tau) - tau_p e^(-t/tau_p)) / (tau - tau_p), 7.9 LSB.
test settle-series-equal {equal DAC and preamp poles in series} {
    convert [levels {234.25 236.25}] [ideal_parameters {*}[both dac_tau 8 $tau_4lsb] {*}[both dac_tau 9 $tau_4lsb] \
        "preamp_tau $tau_4lsb"]
} {746 768}

test settle-series {a preamp pole of half the DAC's in series} {
    convert [levels {247.25 249.25}] [ideal_parameters {*}[both dac_tau 8 $tau_4lsb] {*}[both dac_tau 9 $tau_4lsb] \
        "preamp_tau [expr {$tau_4lsb / 2}]"]
} {759 768}

# 8 ns of DAC delay and 2 ns of latch delay leave 35.67 ns, so 7.3 LSB.
test settle-delays {the DAC's delay shortens the window and the latch's lengthens it} {
    convert [levels {248.25 249.25}] [ideal_parameters {*}[both dac_tau 8 $tau_4lsb] {*}[both dac_tau 9 $tau_4lsb] \
        {*}[both dac_delay 8 8e-9] {*}[both dac_delay 9 8e-9] "latch_delay 2e-9"]
} {760 768}

# Decision 1 of these inputs is 1, so C_8 steps the differential down, and only the
# falling direction's figures act on decision 2.
test settle-direction-down {the MSB's falling step takes the down figures} {
    list [convert [levels {251.25 253.25}] [ideal_parameters "dac_tau_down 8 $tau_4lsb" "dac_tau_down 9 $tau_4lsb"]] \
        [convert [levels {251.25 253.25}] [ideal_parameters "dac_tau_up 8 $tau_4lsb" "dac_tau_up 9 $tau_4lsb"]]
} {{763 768} {763 765}}

# Below mid-scale decision 1 is 0, so C_8 steps up and the rising figures act: the
# threshold of -256 acts as -252, and -253.25 takes b2 = 0 and the code 255.
test settle-direction-up {the MSB's rising step takes the up figures} {
    list [convert [levels {-251.25 -253.25}] [ideal_parameters "dac_tau_up 8 $tau_4lsb" "dac_tau_up 9 $tau_4lsb"]] \
        [convert [levels {-251.25 -253.25}] [ideal_parameters "dac_tau_down 8 $tau_4lsb" "dac_tau_down 9 $tau_4lsb"]]
} {{260 255} {260 258}}

test settle-direction-delay {the delay of the step's own direction shortens the window} {
    list [convert [levels {248.25 249.25}] [ideal_parameters {*}[both dac_tau 8 $tau_4lsb] \
        {*}[both dac_tau 9 $tau_4lsb] "dac_delay_down 8 8e-9" "dac_delay_down 9 8e-9" "latch_delay 2e-9"]] \
        [convert [levels {248.25 249.25}] [ideal_parameters {*}[both dac_tau 8 $tau_4lsb] \
        {*}[both dac_tau 9 $tau_4lsb] "dac_delay_up 8 8e-9" "dac_delay_up 9 8e-9" "latch_delay 2e-9"]]
} {{760 768} {760 761}}

# At 24 MHz the same tau leaves 256/8 = 32 LSB.
test settle-clock {a faster clock leaves a larger residue} {
    set parameters [ideal_parameters {*}[both dac_tau 8 $tau_4lsb] {*}[both dac_tau 9 $tau_4lsb]]
    list [convert [levels {230.25}] $parameters] [convert [levels {230.25}] $parameters +clock_hz=24e6]
} {742 768}

test settle-bad-channel {a settling line of a channel that does not exist stops the model} {
    list [catch {convert {0} [ideal_parameters "dac_tau_up 10 1e-9"]} message] \
        [string match "*bad settling line*" $message]
} {1 1}

test settle-no-value {a settling figure without its value stops the model} {
    list [catch {convert {0} [ideal_parameters "preamp_tau"]} message] \
        [string match "*no value after preamp_tau*" $message]
} {1 1}

# Noise. Decision 1 alone sets whether a code reaches 512, so of N conversions of 0 V the
# count at or above 512 is binomial with p = Q(offset / sigma), Q the normal upper tail.
proc upper_tail {z} {
    # Abramowitz and Stegun 7.1.26 for erfc, within 1.5e-7
    set x [expr {abs($z) / sqrt(2.0)}]
    set t [expr {1.0 / (1.0 + 0.3275911 * $x)}]
    set poly [expr {$t * (0.254829592 + $t * (-0.284496736 + $t * (1.421413741 + $t * (-1.453152027 + $t * 1.061405429))))}]
    set half_erfc [expr {0.5 * $poly * exp(-$x * $x)}]
    return [expr {$z >= 0 ? $half_erfc : 1.0 - $half_erfc}]
}

# codes at or above 512, against the binomial mean, in standard deviations of the count
proc split_sigmas {codes p} {
    set count 0
    foreach code $codes {
        incr count [expr {$code >= 512}]
    }
    set n [llength $codes]
    return [expr {($count - $n * $p) / sqrt($n * $p * (1.0 - $p))}]
}

set conversions 2048
set zero_levels [lrepeat $conversions 0.0]

test noise-split {comparator noise splits 0 V as Q(offset / noise_rms) predicts} {
    set codes [convert $zero_levels [ideal_parameters "noise_rms 1e-3" "offset 0.5e-3" "seed 3"]]
    expr {abs([split_sigmas $codes [upper_tail 0.5]]) < 4.0}
} 1

test noise-split-scale {twice the noise or the opposite offset is far outside the spread} {
    set codes [convert $zero_levels [ideal_parameters "noise_rms 1e-3" "offset 0.5e-3" "seed 3"]]
    list [expr {abs([split_sigmas $codes [upper_tail 0.25]]) > 4.0}] \
        [expr {abs([split_sigmas $codes [upper_tail -0.5]]) > 4.0}]
} {1 1}

test noise-off {with noise_rms at 0 every conversion gives the same code} {
    llength [lsort -unique [convert $zero_levels [ideal_parameters "noise_rms 0" "offset 0.5e-3"]]]
} 1

# kT/C alone, on 1 fF plates at 27 C: each side draws sqrt(kT/C) = 2.036 mV, so the
# differential sample sqrt(2 kT/C) = 2.879 mV against an offset of 2 mV.
test ktc-split {the plates' kT/C splits 0 V as sqrt(2 kT / C) predicts} {
    set sigma [expr {sqrt(2.0 * 1.380649e-23 * 300.15 / 1e-15)}]
    set codes [convert $zero_levels [ideal_parameters "ktc_scale 1" "temperature 27" "c_top_p 1e-15" \
        "c_top_n 1e-15" "offset 2e-3" "seed 5"]]
    list [format %.3f [expr {$sigma * 1e3}]] [expr {abs([split_sigmas $codes [upper_tail [expr {2e-3 / $sigma}]]]) < 4.0}] \
        [expr {abs([split_sigmas $codes [upper_tail [expr {2e-3 * sqrt(2.0) / $sigma}]]]) > 4.0}] \
        [expr {abs([split_sigmas $codes [upper_tail [expr {2e-3 / sqrt(2.0) / $sigma}]]]) > 4.0}]
} {2.879 1 1 1}

test upper-tail-known {Q(0) is a half, Q(1) 0.1587, Q(-2) 0.9772} {
    list [format %.4f [upper_tail 0]] [format %.4f [upper_tail 1]] [format %.4f [upper_tail -2]]
} {0.5000 0.1587 0.9772}

# binary check on a scratch root: a copy that differs from its source, or none at all
proc fake_build {folder built current} {
    file delete -force $folder
    file mkdir [file join $folder build model sources model] [file join $folder model]
    set binary [file join $folder build model convert_tb]
    close [open $binary w]
    file attributes $binary -permissions 0755
    foreach {path text} [list [file join $folder build model sources model x.sv] $built \
            [file join $folder model x.sv] $current] {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
}

test binary-stale-source {a binary built from another source is refused, the same one passes} {
    set folder [file join $scratch fake_root]
    set saved $model::root
    set model::root $folder
    fake_build $folder "module a; endmodule" "module b; endmodule"
    set stale [list [catch {model::binary} message] [string match "*built from another model/x.sv*" $message]]
    fake_build $folder "module a; endmodule" "module a; endmodule"
    set fresh [file tail [model::binary]]
    file delete -force [file join $folder build model sources]
    set none [catch {model::binary}]
    set model::root $saved
    file delete -force $folder
    list $stale $fresh $none
} {{1 1} convert_tb 1}

# fmax search
test fmax-levels {each level after a prelude at the other end, both sides of each threshold} {
    set levels [model::fmax_levels]
    list [llength $levels] [lindex $levels 0] [format %.6f [lindex $levels 1]] \
        [lindex $levels 18] [format %.6f [expr {[lindex $levels 19] / $lsb}]]
} {128 0.75 -0.002344 -0.75 255.000000}

test worst-difference {the largest code difference, whichever list is higher} {
    list [model::worst_difference {10 20 30} {10 22 29}] \
        [model::worst_difference {10 22 29} {10 20 30}] \
        [model::worst_difference {5 900} {8 897}]
} {2 2 3}

test worst-difference-lengths {lists of unequal length fail} {
    catch {model::worst_difference {1 2 3} {1 2}}
} 1

test codes-not-ten-bit {a code above 1023 fails} {
    catch {model::read_codes [makeFile "0 12\n1 1024" codes.txt]}
} 1

test codes-garbled {a code that is no integer fails} {
    catch {model::read_codes [makeFile "0 12\n1 5.5" codes.txt]}
} 1

test columns-short-row {a table row with a missing column fails} {
    catch {model::read_columns [makeFile "0.5 1 0.5 2\n0.6 1 0.6\n0.7 1 0.7 2" table.txt] 4}
} 1

# deck expansion
test expand-drops-netlist-cells {cells that the netlist defines are left out, other includes typed in} {
    set folder [file join $scratch benches]
    file mkdir $folder
    set helper [file join $folder helper.spice]
    set channel [open $helper w]
    puts $channel "rhelper a b 1k"
    close $channel
    set deck [file join $folder deck.sp]
    set channel [open $deck w]
    puts $channel "* title\n.include ../cells/tgate.spice\n.include helper.spice\nvroot x 0 0 \$ROOT"
    close $channel
    set lines [blocks::expand $deck {tgate}]
    file delete -force $folder
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 3] \
        [expr {[lsearch -exact $lines "vroot x 0 0 $blocks::root"] >= 0}]
} {{* title} {* tgate from the netlist} {rhelper a b 1k} 1}

test expand-missing-include {an include that is neither a netlist cell nor a file fails} {
    set deck [makeFile "* title\n.include ../cells/nowhere.spice" deck.sp]
    catch {blocks::expand $deck {tgate}}
} 1

test figures-with-plot-prefix {figures printed from a plot keep their own names} {
    blocks::figures "const.attenuation_p = 9.8597e-01\nnoise\nac21.msb_p_lsb = 2.5241e+02\nx = abc"
} {attenuation_p 9.8597e-01 msb_p_lsb 2.5241e+02}

test standard-cells-found {an instantiated kit cell is copied from the kit's netlist} {
    set text [blocks::standard_cells "x1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_2" {}]
    list [regexp -nocase {^\.subckt sky130_fd_sc_hd__inv_2 } $text] [regexp -nocase {\.ends\s*$} [string trim $text]]
} {1 1}

test standard-cells-unknown {a cell the kit does not have fails} {
    catch {blocks::standard_cells "x1 a y sky130_fd_sc_hd__nocell_9" {}}
} 1

cleanupTests
