# Types out cdac.spice, one side of the binary capacitor array with its bottom-plate switches.
# Run from anywhere: tclsh cells/cdac.tcl [output]

# Channels 0 to 7 are the binary bits, channel 8 is C_8m (240 units) and channel 9 is
# C_r (16 units). The default frame switches 8 and 9 together as C_8, and the redundant
# frame steps C_r on its own.
set channels {8 9 7 6 5 4 3 2 1 0}
set units_of {0 1 1 2 2 4 3 8 4 16 5 32 6 64 7 128 8 240 9 16}

# A 1.5 um unit (5.45 fF, 4.3 fF at the low capacitor corner) keeps the
# top-plate parasitic and the gate's injected charge under 3 % of the side
# at every corner, which a 1 um unit does not.
set unit_um 1.5
set unit_fF 5.45
set diffusion_um 0.29

# switch widths in um (nfet, pfet) by bit, with the reason for each
set switch_width {
    0 {0.42 0.84 "smallest switch, 5.5 fF half"}
    1 {0.42 0.84 "smallest switch, 11 fF half"}
    2 {0.42 0.84 "smallest switch, 22 fF half"}
    3 {0.42 0.84 "smallest switch, 44 fF half"}
    4 {0.42 0.84 "smallest switch, 87 fF half"}
    5 {0.5 1 "an eighth of the bit-8 switch, near minimum"}
    6 {1 2 "a quarter of the bit-8 switch for a quarter of its load"}
    7 {2 4 "half the bit-8 switch for half its load"}
    8 {4 8 "sized for all of C_8, 1.4 pF, to 0.1 LSB in 30 ns at ss_cold"}
    9 {0.42 0.84 "smallest switch, 87 fF half as bit 4"}
}

# wire-load estimates in fF
set top_wire_fF 30
set bottom_wire_per_unit_fF 0.45
set bottom_wire_route_fF 2

proc junction {w} {
    global diffusion_um
    set area [format %.4g [expr {$w * $diffusion_um}]]
    set perimeter [format %.4g [expr {2 * ($w + $diffusion_um)}]]
    return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}

set ports "top vrefp vrefn"
foreach half {a b} {
    for {set k 0} {$k <= 9} {incr k} {
        append ports " g_$half$k"
    }
}
append ports " vdd vss"

# cells/cdac.spice unless another path is given
if {[llength $argv] > 0} {
    set path [lindex $argv 0]
    file mkdir [file dirname $path]
} else {
    set path [file join [file dirname [info script]] cdac.spice]
}
set out [open $path w]
puts $out "* cdac: one side of the capacitor array, typed out by cells/cdac.tcl"
puts $out ".subckt cdac $ports"

puts $out ""
puts $out "* top-plate routing over the array"
puts $out "cwire_top top vss ${top_wire_fF}f ; wire-load estimate, counted in the top-plate parasitic"

puts $out ""
puts $out "* fixed units"
puts $out "xfixed_p top vrefp sky130_fd_pr__cap_mim_m3_1 w=$unit_um l=$unit_um ; unit, brings the side to 1024"
puts $out "xfixed_n top vrefn sky130_fd_pr__cap_mim_m3_1 w=$unit_um l=$unit_um ; unit, brings the side to 1024"

# C_8m comes before C_r, so the units lie in the order of the undivided C_8.
foreach k $channels {
    set units [dict get $units_of $k]
    lassign [dict get $switch_width $k] wn wp reason
    set half_fF [format %.4g [expr {$units * $unit_fF}]]
    set bottom_fF [format %.4g [expr {$units * $bottom_wire_per_unit_fF + $bottom_wire_route_fF}]]
    foreach half {a b} {
        set gate g_$half$k
        set bottom bottom_$half$k
        puts $out ""
        puts $out "* channel $k half $half"
        puts $out "xswitch_p$half$k $bottom $gate vrefp vdd sky130_fd_pr__pfet_01v8 w=$wp l=0.15 [junction $wp] ; $reason"
        puts $out "xswitch_n$half$k $bottom $gate vrefn vss sky130_fd_pr__nfet_01v8 w=$wn l=0.15 [junction $wn] ; $reason"
        puts $out "cwire_$bottom $bottom vss ${bottom_fF}f ; wire-load estimate, bottom plate to substrate and route to the switch"
        for {set i 0} {$i < $units} {incr i} {
            puts $out "xunit_$half${k}_$i top $bottom sky130_fd_pr__cap_mim_m3_1 w=$unit_um l=$unit_um ; unit of the $half_fF fF half"
        }
    }
}

puts $out ""
puts $out ".ends cdac"
close $out
