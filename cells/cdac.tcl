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
    0 {0.42 1.3 "smallest nfet, 5.5 fF half, pfet as bit 4"}
    1 {0.42 1.3 "smallest nfet, 11 fF half, pfet as bit 4"}
    2 {0.42 1.3 "smallest nfet, 22 fF half, pfet as bit 4"}
    3 {0.42 1.3 "smallest nfet, 44 fF half, pfet as bit 4"}
    4 {0.42 1.3 "smallest nfet, 87 fF half, pfet pulls up as fast as it pulls down at ss_cold"}
    5 {0.67 3 "nfet conducts per unit as bit 8 at ss_cold, pfet matched to it there"}
    6 {1.2 6.2 "nfet conducts per unit as bit 8 at ss_cold, pfet matched to it there"}
    7 {2 11.6 "nfet half of bit 8, pfet matched to it at ss_cold where up and down agreed best"}
    8 {4 25 "nfet for all of C_8, 1.4 pF, pfet matched to it at ss_cold so both edges settle alike"}
    9 {0.42 1.3 "smallest nfet, 87 fF half as bit 4"}
}

# The layout script sources this file for the table above and stops here.
if {[info exists cdac_table_only]} {
    return
}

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
puts $out "* fixed units"
puts $out "xfixed_p top vrefp sky130_fd_pr__cap_mim_m3_1 w=$unit_um l=$unit_um ; unit, brings the side to 1024"
puts $out "xfixed_n top vrefn sky130_fd_pr__cap_mim_m3_1 w=$unit_um l=$unit_um ; unit, brings the side to 1024"

# C_8m comes before C_r, so the units lie in the order of the undivided C_8.
foreach k $channels {
    set units [dict get $units_of $k]
    lassign [dict get $switch_width $k] wn wp reason
    set half_fF [format %.4g [expr {$units * $unit_fF}]]
    foreach half {a b} {
        set gate g_$half$k
        set bottom bottom_$half$k
        puts $out ""
        puts $out "* channel $k half $half"
        puts $out "xswitch_p$half$k $bottom $gate vrefp vdd sky130_fd_pr__pfet_01v8 w=$wp l=0.15 [junction $wp] ; $reason"
        puts $out "xswitch_n$half$k $bottom $gate vrefn vss sky130_fd_pr__nfet_01v8 w=$wn l=0.15 [junction $wn] ; $reason"
        for {set i 0} {$i < $units} {incr i} {
            puts $out "xunit_$half${k}_$i top $bottom sky130_fd_pr__cap_mim_m3_1 w=$unit_um l=$unit_um ; unit of the $half_fF fF half"
        }
    }
}

puts $out ""
puts $out ".ends cdac"
close $out
