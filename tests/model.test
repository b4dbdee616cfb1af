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

# model, compiled once
set image [file join $scratch convert_tb.vvp]
exec iverilog -g2012 -o $image [file join $root model convert_tb.sv] \
    [file join $root model necsar_model.sv] [file join $root rtl sar_logic.sv] 2>@1

# ideal weights, each half 2^k/1024 of the reference span
proc ideal_parameters {args} {
    set lines {}
    foreach name {w_pa w_pb w_na w_nb} {
        for {set bit 0} {$bit <= 8} {incr bit} {
            lappend lines "$name $bit [expr {(1 << $bit) / 1024.0}]"
        }
    }
    return [join [concat $lines $args] \n]
}

# codes of the model for differential DC levels, with a parameter file's text
proc convert {levels parameters} {
    set parameter_path [makeFile $parameters parameters.txt]
    set level_path [makeFile [join $levels \n] levels.txt]
    set code_path [file join $::scratch codes.txt]
    file delete $code_path
    exec vvp -n $::image +parameters=$parameter_path +levels=$level_path +codes=$code_path
    return [model::read_codes $code_path]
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
        for {set bit 0} {$bit <= 8} {incr bit} {
            lappend lines "$name $bit [expr {(1 << $bit) / 1024.0}]"
        }
    }
    return [join $lines \n]
}

test weights-read {the weights file gives each half and the attenuation of each side} {
    set weights [model::read_weights [makeFile [weights_text] weights.txt]]
    list [dict get $weights w_pa 8] [dict get $weights w_nb 0] \
        [dict get $weights attenuation_p] [dict get $weights attenuation_n]
} {0.25 0.0009765625 0.98 0.97}

test weights-missing-bit {a weights file without one half fails} {
    set text [regsub {\nw_pb 8 \S+} [weights_text] {}]
    list [catch {model::read_weights [makeFile $text weights.txt]} message] $message
} [list 1 "[file join $scratch weights.txt] holds no w_pb for bit 8"]

test weights-garbled {a weights file with a word for a number fails} {
    set text [string map {"w_na 3 0.0078125" "w_na 3 many"} [weights_text]]
    catch {model::read_weights [makeFile $text weights.txt]}
} 1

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
