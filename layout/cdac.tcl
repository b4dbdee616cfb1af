# necsar cdac: one side of the capacitor array with its bottom-plate switches
# Writes cdac.gds into the working folder; scripts/layout.tcl runs it.

cellname rename (UNNAMED) cdac
units internal
snap internal
drc off

# unit table from the schematic's own source
set cdac_table_only 1
source [file join $root cells cdac.tcl]

# shared shapes: rect, wire, via, ring, pin and the rest
source [file join $root layout common shapes.tcl]
array set width {m1 0.26 m2 0.26 m3 0.3 m4 0.3}

# ---------------------------------------------------------------- halves
# The fixed units count as halves of one unit with their bottom plates on the references.
set halves {}
foreach k $channels {
    foreach side_name {a b} {
        set half $side_name$k
        lappend halves $half
        set units($half) [dict get $units_of $k]
        set bottom($half) bottom_$half
    }
}
foreach {half reference} {fixed_p vrefp fixed_n vrefn} {
    lappend halves $half
    set units($half) 1
    set bottom($half) $reference
}

set total 0
foreach half $halves {
    incr total $units($half)
}
set side 2
while {$side * $side < $total} {
    incr side 2
}
set pairs [expr {$side / 2}]

# ---------------------------------------------------------------- placement
# A quad is two mirrored rows by two mirrored columns. Half a takes one diagonal and
# half b the other, so both have their centroid on the centre. Quad (p, q) lies p row
# pairs and q column pairs out from the centre.
set single {}
foreach k $channels {
    set count [dict get $units_of $k]
    if {$count == 1} {
        lappend single $k
    } elseif {$count % 2} {
        error "channel $k has $count units a half, which no quad holds"
    } else {
        set quads($k) [expr {$count / 2}]
    }
}
if {[llength $single] != 1} {
    error "the centre quad takes one single channel and the fixed units, found [llength $single] single channels"
}
set single [lindex $single 0]

# Whole row pairs first, the rest of each channel packed into mixed row pairs,
# smallest first, starting beside the centre quad.
set full {}
set rest {}
foreach k [array names quads] {
    set whole [expr {$quads($k) / $pairs}]
    if {$whole > 0} {
        lappend full $k $whole
    }
    lappend rest [list $k [expr {$quads($k) % $pairs}] [lsearch $channels $k]]
}
set sequence [list centre]
foreach item [lsort -integer -index 1 [lsort -integer -index 2 $rest]] {
    lassign $item k count
    for {set i 0} {$i < $count} {incr i} {
        lappend sequence $k
    }
}
set mixed {}
for {set start 0} {$start < [llength $sequence]} {incr start $pairs} {
    set chunk [lrange $sequence $start [expr {$start + $pairs - 1}]]
    while {[llength $chunk] < $pairs} {
        lappend chunk ""
    }
    lappend mixed $chunk
}

# The channels' row pairs are interleaved from the centre out. Each channel's pairs
# get evenly spaced ranks, and the pairs are placed in rank order.
set ranked {}
set entries $full
if {[llength $mixed] > 1} {
    lappend entries mixed [expr {[llength $mixed] - 1}]
}
foreach {key count} $entries {
    set order [expr {$key eq "mixed" ? [llength $channels] : [lsearch $channels $key]}]
    for {set i 0} {$i < $count} {incr i} {
        lappend ranked [list $key [expr {($i + 0.5) / $count}] $order]
    }
}
set content(0) [lindex $mixed 0]
set p 1
set next_mixed 1
foreach item [lsort -real -index 1 [lsort -integer -index 2 $ranked]] {
    set key [lindex $item 0]
    if {$key eq "mixed"} {
        set content($p) [lindex $mixed $next_mixed]
        incr next_mixed
    } else {
        set content($p) [lrepeat $pairs $key]
    }
    incr p
}
if {$p > $pairs} {
    error "the table needs $p row pairs and the grid has $pairs"
}
for {} {$p < $pairs} {incr p} {
    set content($p) [lrepeat $pairs ""]
}

for {set row 0} {$row < $side} {incr row} {
    for {set column 0} {$column < $side} {incr column} {
        set place($row,$column) ""
    }
}
for {set p 0} {$p < $pairs} {incr p} {
    set low [expr {$pairs - 1 - $p}]
    set high [expr {$pairs + $p}]
    for {set q 0} {$q < $pairs} {incr q} {
        set left [expr {$pairs - 1 - $q}]
        set right [expr {$pairs + $q}]
        set key [lindex $content($p) $q]
        if {$key eq ""} continue
        if {$key eq "centre"} {
            set place($low,$left) a$single
            set place($high,$right) b$single
            set place($low,$right) fixed_p
            set place($high,$left) fixed_n
            continue
        }
        if {($p + $q) % 2} {
            lassign {b a} first second
        } else {
            lassign {a b} first second
        }
        set place($low,$left) $first$key
        set place($high,$right) $first$key
        set place($low,$right) $second$key
        set place($high,$left) $second$key
    }
}

# ---------------------------------------------------------------- grid
# Pitches from the MIM rules: a bottom plate reaches 0.14 past its capm, a neighbour's
# metal3 keeps 1.34 from it, and in y the plate's tab for its via2 adds 0.43.
# The top contact is 0.5 um square, one via3 cut, rather than the generator's 0.2 um
# inset. Every square um of metal4 over a unit adds about 0.1 fF to the bottom plate
# in Magic's extraction, which ignores the capm between.
set cap_half [expr {$unit_um / 2.0}]
set plate_half [expr {$cap_half + 0.14}]
set contact_half 0.25
set top_half [expr {$contact_half + 0.005}]
set pitch_x [expr {ceil(($unit_um + 1.48) * 10) / 10.0}]
set pitch_y [expr {ceil(($unit_um + 1.77) * 10) / 10.0}]
set tab_y [expr {-$cap_half - 0.24}]

proc unit_x {column} {expr {($column + 1) * $::pitch_x}}
proc unit_y {row} {expr {($row + 1) * $::pitch_y}}
set centre_x [expr {($side + 1) * $pitch_x / 2.0}]
set centre_y [expr {($side + 1) * $pitch_y / 2.0}]

# centroid check
puts "cdac placement: $side x $side units, [expr {$side * $side - $total}] free places"
puts [format "%-8s %6s %6s %9s %9s" half table drawn dx_um dy_um]
foreach half $halves {
    set placed($half) 0
    set sum_x($half) 0.0
    set sum_y($half) 0.0
}
for {set row 0} {$row < $side} {incr row} {
    for {set column 0} {$column < $side} {incr column} {
        set half $place($row,$column)
        if {$half eq ""} continue
        incr placed($half)
        set sum_x($half) [expr {$sum_x($half) + [unit_x $column] - $centre_x}]
        set sum_y($half) [expr {$sum_y($half) + [unit_y $row] - $centre_y}]
    }
}
set wrong {}
foreach half $halves {
    set drawn $placed($half)
    set dx [expr {$drawn ? $sum_x($half) / $drawn : 0}]
    set dy [expr {$drawn ? $sum_y($half) / $drawn : 0}]
    puts [format "%-8s %6d %6d %9.3f %9.3f" $half $units($half) $drawn $dx $dy]
    if {$drawn != $units($half)} {
        lappend wrong $half
    }
}
if {[llength $wrong] > 0} {
    error "drawn unit counts differ from the table for $wrong"
}

# ---------------------------------------------------------------- bottom-plate lines
# A row's lines lie under its plates, on four slots 0.4 apart about the row's centre,
# where the plates and their backplates cover them. Lines at the level of the tabs,
# beside the plates, gave their halves 1 % more coupling to the top than the others.
# The two centre rows hold up to twelve halves. They share one band, with four more
# slots in the gap between them for the references and the largest channel there.
# Their drops take lanes either side of the unit's centre, so that a drop from one
# row can pass the other row's tab.
set slot_offsets {-0.6 -0.2 0.2 0.6}
set centre_low [expr {$pairs - 1}]
set centre_high $pairs

for {set row 0} {$row < $side} {incr row} {
    set found {}
    for {set column 0} {$column < $side} {incr column} {
        dict set found $place($row,$column) 1
    }
    set present($row) {}
    foreach half $halves {
        if {[dict exists $found $half]} {
            lappend present($row) $half
        }
    }
}

proc assign {key row halves offsets} {
    if {[llength $halves] > [llength $offsets]} {
        error "row $row needs [llength $halves] lines under its plates and has room for [llength $offsets]"
    }
    foreach half $halves offset [lrange $offsets 0 [expr {[llength $halves] - 1}]] {
        set ::line_y($key,$half) [expr {[unit_y $row] + $offset}]
    }
}

# Fewer lines are spread over the slots' span, which keeps the two lines of a full
# row 0.94 um apart instead of 0.14. The upper half takes the slots in mirror order,
# so that a and b halves get drops of the same total length.
for {set row 0} {$row < $side} {incr row} {
    if {$row == $centre_low || $row == $centre_high} continue
    set count [llength $present($row)]
    set offsets $slot_offsets
    if {$count > 1 && $count < [llength $slot_offsets]} {
        set first [lindex $slot_offsets 0]
        set step [expr {([lindex $slot_offsets end] - $first) / ($count - 1)}]
        set offsets {}
        for {set i 0} {$i < $count} {incr i} {
            lappend offsets [expr {$first + $i * $step}]
        }
    }
    if {$row >= $pairs} {
        set offsets [lreverse $offsets]
    }
    assign $row $row $present($row) $offsets
}

# centre band, a halves under the lower row and b halves under the upper
set largest ""
foreach half $present($centre_low) {
    if {[string match a* $half] && [lsearch $present($centre_high) b[string range $half 1 end]] >= 0
            && ($largest eq "" || $units($half) > $units(a$largest))} {
        set largest [string range $half 1 end]
    }
}
set gap_y [expr {([unit_y $centre_low] + [unit_y $centre_high]) / 2.0}]
set gap_halves [list fixed_p a$largest b$largest fixed_n]
foreach half $gap_halves offset $slot_offsets {
    set line_y(centre,$half) [expr {$gap_y + $offset}]
}
set low_halves {}
set high_halves {}
foreach half $halves {
    if {$half in $gap_halves} continue
    if {$half in $present($centre_low) && ([string match a* $half] || $half ni $present($centre_high))} {
        lappend low_halves $half
    } elseif {$half in $present($centre_high)} {
        lappend high_halves $half
    }
}
assign centre $centre_low $low_halves $slot_offsets
assign centre $centre_high $high_halves [lreverse $slot_offsets]

proc band {row} {
    if {$row == $::centre_low || $row == $::centre_high} {
        return centre
    }
    return $row
}

# drops from the tabs to the lines
set drops {}
for {set row 0} {$row < $side} {incr row} {
    set lane($row) [expr {$row == $centre_low ? -0.45 : ($row == $centre_high ? 0.45 : 0.0)}]
    for {set column 0} {$column < $side} {incr column} {
        set half $place($row,$column)
        if {$half eq ""} continue
        set x [expr {[unit_x $column] + $lane($row)}]
        set key [band $row],$half
        lappend drops [list $x [expr {[unit_y $row] + $tab_y}] $line_y($key) $column $row]
        if {![info exists line_end($key)] || $line_end($key) < $x} {
            set line_end($key) $x
        }
    }
}

# ---------------------------------------------------------------- shield
# Each unit has a metal2 backplate on its own bottom plate, joined to its drop, that
# covers the gap to its right and the gap above its row. Over a vss plane the top
# strips added 0.12 fF a unit to the plate's wiring. Over the backplates they add a
# like amount to every unit instead, which only scales the array. The lines run
# under the backplates, and the slits between backplates lie under plates. The vss
# plane keeps the edges and the bus channel.
set shield_left [expr {-1.6 - 0.4}]
set shield_right [expr {[unit_x $side] + 1.6 + 0.4}]
set shield_bottom [expr {-1.6 - 0.4}]
set shield_top [expr {[unit_y $side] + 1.6 + 0.4}]
rect m2 $shield_left $shield_bottom $shield_right $shield_top

# Row bands, from the row's tabs to 0.14 short of the next row's. Every row also
# takes the fringe of the strips one and two rows away, which the first and last
# rows lack beyond them. Reaching out to the dummy rows makes up for it to within
# a few aF a unit. A row with a free place keeps the plane below it for its vss
# backplates.
for {set row 0} {$row < $side} {incr row} {
    set free($row) [expr {[lsearch -exact [lmap column [array names place $row,*] {set place($column)}] ""] >= 0}]
    set band_low($row) [expr {[unit_y $row] + $tab_y - 0.19}]
    set band_high($row) [expr {[unit_y $row] + $plate_half}]
}
set upper_bottom [expr {[unit_y $centre_high] + $tab_y - 0.19}]
for {set row 0} {$row < $side - 1} {incr row} {
    set next [expr {$row + 1}]
    if {!$free($next)} {
        set band_high($row) [expr {[unit_y $next] + $tab_y - 0.19 - 0.14}]
    }
}
set band_high($centre_low) [expr {$upper_bottom - 0.14}]
set last [expr {$side - 1}]
set band_low(0) [expr {[unit_y 0] - $pitch_y + $plate_half}]
set band_high($last) [expr {[unit_y $last] + $pitch_y - $plate_half}]

# Backplates as rectangles about the unit's centre. Under the plates a backplate
# ends 0.2 past the edge of the next plate, and between the rows it stops 0.58
# short of the next one. At 0.28 apart there they added 70 fF to the bottom plate
# of the largest half, for 3 fF less top-plate wiring.
# In the centre rows the drops of the other row pass in its lane beside every drop.
# The lower row's backplate is split around that lane and joined below the lowest
# line it reaches, the upper row's lies between the lanes until above the highest.
set low_lane $lane($centre_low)
set high_lane $lane($centre_high)
set band_end [expr {$pitch_x - $plate_half + 0.2}]
set right_end [expr {$pitch_x - 0.72}]
for {set row 0} {$row < $side} {incr row} {
    set y [unit_y $row]
    set shapes($row) [list \
        [list -0.14 $right_end $band_low($row) [expr {$y - $plate_half}]] \
        [list -0.14 $band_end [expr {$y - $plate_half}] [expr {$y + $plate_half}]] \
        [list -0.14 $right_end [expr {$y + $plate_half}] $band_high($row)]]
}
set y [unit_y $centre_low]
set bridge_low [expr {$y + $tab_y - 0.19}]
set bridge_high [expr {$y + [lindex $slot_offsets 0] - 0.16 - 0.14}]
set lower_end [expr {$pitch_x + $low_lane - 0.42}]
set shapes($centre_low) [list \
    [list [expr {$low_lane - 0.14}] [expr {$high_lane - 0.28}] $bridge_low $band_high($centre_low)] \
    [list [expr {$high_lane + 0.28}] $lower_end $bridge_low $band_high($centre_low)] \
    [list [expr {$low_lane - 0.14}] $lower_end $bridge_low $bridge_high]]
set y [unit_y $centre_high]
set shapes($centre_high) [list \
    [list [expr {$low_lane + 0.28}] [expr {$pitch_x + $low_lane - 0.28}] $upper_bottom $band_high($centre_high)] \
    [list -0.14 $right_end [expr {$y + [lindex $slot_offsets end] + 0.16 + 0.14}] $band_high($centre_high)]]

# The plane is cleared from under every row band, and from under the spine.
set clear_left [expr {[unit_x 0] + $low_lane - 0.42}]
set clear_right [expr {[unit_x $side] - $plate_half + 0.3}]
for {set row 0} {$row < $side} {incr row} {
    set low [expr {[unit_y $row] + $tab_y - 0.47}]
    foreach shape $shapes($row) {
        set low [expr {min($low, [lindex $shape 2] - 0.28)}]
    }
    set clear_low($row) $low
    box values [um $clear_left] [um $low] [um $clear_right] [um [expr {$band_high($row) + 0.28}]]
    erase m2
}

# The last column leaves the gap under the spine bare, which takes the spine's
# coupling off that column. A free place gets a vss backplate down to the plane.
for {set row 0} {$row < $side} {incr row} {
    for {set column 0} {$column < $side} {incr column} {
        set x [unit_x $column]
        set limit [expr {$column == $side - 1 ? $plate_half : $pitch_x}]
        if {$place($row,$column) eq ""} {
            if {$row == $centre_low || $row == $centre_high} {
                error "free place in a centre row, where no backplate reaches the vss plane"
            }
            rect m2 [expr {$x - 0.14}] $clear_low($row) [expr {$x + min($right_end, $limit)}] $band_high($row)
            continue
        }
        foreach shape $shapes($row) {
            lassign $shape left right low high
            set right [expr {min($right, $limit)}]
            if {$right - $left >= 0.28} {
                rect m2 [expr {$x + $left}] $low [expr {$x + $right}] $high
            }
        }
    }
}

# ---------------------------------------------------------------- units
proc unit {x y} {
    global plate_half cap_half contact_half top_half
    pad m3 $plate_half $plate_half $x $y
    pad mimcap $cap_half $cap_half $x $y
    pad mimcc $contact_half $contact_half $x $y
    pad m4 $top_half $top_half $x $y
}

for {set row 0} {$row < $side} {incr row} {
    for {set column 0} {$column < $side} {incr column} {
        set x [unit_x $column]
        set y [unit_y $row]
        if {$place($row,$column) eq ""} {
            pad m3 $plate_half $plate_half $x $y
        } else {
            unit $x $y
        }
    }
}

# Dummy ring. Both plates go to vss through an extension of the bottom plate that
# points out of the array, with a via2 to the shield and a via3 to the top plate
# stacked on it.
proc dummy {x y direction} {
    global plate_half top_half
    unit $x $y
    lassign [dict get {left {-1 0} right {1 0} down {0 -1} up {0 1}} $direction] dx dy
    set via_x [expr {$x + $dx * 1.2}]
    set via_y [expr {$y + $dy * 1.2}]
    set outer_x [expr {$x + $dx * 1.6}]
    set outer_y [expr {$y + $dy * 1.6}]
    if {$dx != 0} {
        rect m3 $outer_x [expr {$y - 0.6}] [expr {$x + $dx * $plate_half}] [expr {$y + 0.6}]
        rect m4 [expr {$x + $dx * $top_half}] [expr {$y - 0.21}] [expr {$via_x + $dx * 0.21}] [expr {$y + 0.21}]
    } else {
        rect m3 [expr {$x - 0.6}] $outer_y [expr {$x + 0.6}] [expr {$y + $dy * $plate_half}]
        rect m4 [expr {$x - 0.21}] [expr {$y + $dy * $top_half}] [expr {$x + 0.21}] [expr {$via_y + $dy * 0.21}]
    }
    square via2 0.28 $via_x $via_y
    square via3 0.32 $via_x $via_y
}

for {set index -1} {$index <= $side} {incr index} {
    dummy [unit_x -1] [unit_y $index] left
    dummy [unit_x $side] [unit_y $index] right
}
for {set index 0} {$index < $side} {incr index} {
    dummy [unit_x $index] [unit_y -1] down
    dummy [unit_x $index] [unit_y $side] up
}

# A free place keeps its bottom plate, tied to the shield, so the pattern around
# its neighbours stays the same.
for {set row 0} {$row < $side} {incr row} {
    for {set column 0} {$column < $side} {incr column} {
        if {$place($row,$column) ne ""} continue
        set x [unit_x $column]
        set y [expr {[unit_y $row] + $tab_y}]
        rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {[unit_y $row] - $plate_half}]
        square via2 0.28 $x $y
    }
}

# lines, from the bus channel to the last drop of each
set channel_right [expr {$shield_left - 0.5}]
set buses [list vrefn vrefp]
foreach half $halves {
    if {![string match fixed_* $half]} {
        lappend buses $bottom($half)
    }
}
set bus_pitch 0.5
set x $channel_right
foreach name [lreverse $buses] {
    set bus_x($name) $x
    set x [expr {$x - $bus_pitch}]
}
set channel_left [expr {$channel_right - $bus_pitch * ([llength $buses] - 1)}]

foreach key [array names line_y] {
    set half [lindex [split $key ,] 1]
    set name $bottom($half)
    set y $line_y($key)
    wire m1 $bus_x($name) $y [expr {$line_end($key) + 0.03}] $y
    via $bus_x($name) $y 1 2
    lappend bus_span($name) $y
}

foreach drop $drops {
    lassign $drop x tab line
    rect m3 [expr {$x - 0.19}] [expr {$tab - 0.19}] [expr {$x + 0.19}] [expr {$tab + 0.19}]
    rect m2 [expr {$x - 0.14}] [expr {min($tab - 0.19, $line - 0.16)}] \
        [expr {$x + 0.14}] [expr {max($tab + 0.19, $line + 0.16)}]
    via $x $line 1 2
    via $x $tab 2 3
}

# ---------------------------------------------------------------- top plate
# Strips along each row, from the edge of the first plate, join the top plates to a
# spine beside the last column. The spine crosses both dummy rows, so that the first
# and last rows see it alike, and ends at the top edge.
set spine_x [expr {[unit_x [expr {$side - 1}]] + $plate_half + 0.2}]
set spine_top [expr {[unit_y $side] + 1.6}]
set spine_bottom [expr {[unit_y -1] - 1.6}]
for {set row 0} {$row < $side} {incr row} {
    if {[llength $present($row)] > 0} {
        wire m4 [expr {[unit_x 0] - $plate_half + $width(m4) / 2.0}] [unit_y $row] $spine_x [unit_y $row]
    }
}
rect m4 [expr {$spine_x - 0.2}] $spine_bottom [expr {$spine_x + 0.2}] $spine_top

# ---------------------------------------------------------------- switches
# Fingers of at least 1.5 um, so that a multi-finger device has room for its drain
# via above its source via on every strip.
proc fingers {w} {
    set count [expr {max(1, int(floor($w / 1.5 + 1e-9)))}]
    list $count [expr {round(double($w) / $count * 200) / 200.0}]
}

# One device from the kit's generator, centred on its diffusion at (x, y). With one
# finger the gate contact is on top only, which moves the cell off its diffusion.
# With more fingers the generator puts the even gates' contacts below.
proc mos {name type x y finger nf} {
    set p [string match p* $type]
    set contact [expr {$p ? 0.32 : 0.275}]
    if {$nf == 1} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $finger l 0.15 nf 1 guard 0 topc 1 botc 0]
        set origin [expr {$y + ($p ? 0.18 : 0.155)}]
        set pitch 0.44
    } else {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $finger l 0.15 nf $nf guard 0 topc 1 botc 1]
        set origin $y
        set pitch 0.48
    }
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $origin]
    identify $name
    set ::device($name) [list $x $y $finger $nf $pitch $contact]
}

proc strip {name j} {
    lassign $::device($name) x y finger nf pitch
    expr {$x + ($j - $nf / 2.0) * $pitch}
}

proc gate {name k} {
    lassign $::device($name) x y finger nf pitch
    expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}
}

proc half_width {finger nf} {
    expr {$nf == 1 ? 0.36 : $nf * 0.24 + 0.6}
}

# Gate contacts joined into one metal1 C around the strips, closed on the `side`
# (-1 left, 1 right), and brought up to the gate line. Returns the via's x.
proc gate_bar {name side gate_y} {
    lassign $::device($name) x y finger nf pitch contact
    set top [expr {$y + $finger / 2.0 + $contact}]
    if {$nf == 1} {
        rect m1 [expr {$x - 0.115}] [expr {$top - 0.115}] [expr {$x + 0.115}] $gate_y
        return $x
    }
    set bottom [expr {$y - $finger / 2.0 - $contact}]
    set riser [expr {$side < 0 ? [strip $name 0] - 0.4 : [strip $name $nf] + 0.4}]
    set odd {}
    set even {}
    for {set k 0} {$k < $nf} {incr k} {
        if {$k % 2} {lappend odd [gate $name $k]} else {lappend even [gate $name $k]}
    }
    foreach {level gates} [list $top $odd $bottom $even] {
        set far [expr {$side < 0 ? [tcl::mathfunc::max {*}$gates] + 0.145 : [tcl::mathfunc::min {*}$gates] - 0.145}]
        rect m1 $riser [expr {$level - 0.115}] $far [expr {$level + 0.115}]
    }
    rect m1 [expr {$riser - 0.13}] [expr {$bottom - 0.115}] [expr {$riser + 0.13}] $gate_y
    return $riser
}

# Slots from the bottom: the a halves, the reference hops, then the b halves.
set slot_names {}
foreach k $channels {
    lappend slot_names a$k
}
lappend slot_names hops
foreach k [lreverse $channels] {
    lappend slot_names b$k
}

# Each slot is laid out about its diffusion centre, with the gate line on top, the
# drains on the centre line, the sources 0.5 lower where a device has more than one
# finger, and the output track below them.
set width_n 0
set width_p 0
foreach name $slot_names {
    if {$name eq "hops"} {
        set extent($name) {-0.8 0.8}
        continue
    }
    lassign [dict get $switch_width [string range $name 1 end]] wn wp
    set shape_n($name) [fingers $wn]
    set shape_p($name) [fingers $wp]
    lassign $shape_n($name) nf_n finger_n
    lassign $shape_p($name) nf_p finger_p
    set width_n [expr {max($width_n, [half_width $finger_n $nf_n])}]
    set width_p [expr {max($width_p, [half_width $finger_p $nf_p])}]
    set source_offset($name) [expr {$nf_n == 1 && $nf_p == 1 ? 0.0 : -0.5}]
    set output_offset($name) [expr {$source_offset($name) - 0.8}]
    set gate_offset($name) [expr {max($finger_n / 2.0 + 0.275, $finger_p / 2.0 + 0.32) + 0.2}]
    set bottom_edge [expr {$output_offset($name) - 0.15}]
    foreach {nf finger contact} [list $nf_n $finger_n 0.275 $nf_p $finger_p 0.32] {
        if {$nf > 1} {
            set bottom_edge [expr {min($bottom_edge, -$finger / 2.0 - $contact - 0.115)}]
        }
    }
    set extent($name) [list $bottom_edge [expr {$gate_offset($name) + 0.16}]]
}
set stack 0.0
set previous ""
foreach name $slot_names {
    lassign $extent($name) low high
    if {$previous ne ""} {
        set stack [expr {$stack + [lindex $extent($previous) 1] + 0.6 - $low}]
    }
    set switch_y($name) $stack
    set previous $name
}
set shift [expr {$centre_y - ($stack + [lindex $extent($previous) 1] + [lindex $extent([lindex $slot_names 0]) 0]) / 2.0}]
foreach name $slot_names {
    set switch_y($name) [expr {$switch_y($name) + $shift}]
}
set stack_low [expr {$switch_y([lindex $slot_names 0]) + [lindex $extent([lindex $slot_names 0]) 0]}]
set stack_high [expr {$switch_y($previous) + [lindex $extent($previous) 1]}]

# columns from the bus channel outwards: vrefp rail, pfets, output gap, nfets, vrefn rail
set vrefp_x [expr {$channel_left - 1.2}]
set well_right [expr {$vrefp_x - 1.2}]
set pfet_x [expr {$well_right - 0.8 - $width_p}]
set well_left [expr {$pfet_x - $width_p - 0.8}]
set gap_x [expr {$well_left - 1.2}]
set tap_right [expr {$gap_x - 1.2}]
set nfet_x [expr {$tap_right - 0.8 - $width_n}]
set tap_left [expr {$nfet_x - $width_n - 0.8}]
set vrefn_x [expr {$tap_left - 1.2}]
set pin_x [expr {$vrefn_x - 1.2}]
set ring_low [expr {$stack_low - 0.8}]
set ring_high [expr {$stack_high + 0.8}]

foreach name $slot_names {
    set y $switch_y($name)
    if {$name eq "hops"} {
        # reference rails to their buses in the channel
        set y_n [expr {$y - 0.5}]
        set y_p [expr {$y + 0.5}]
        via $vrefn_x $y_n 3 4
        wire m3 $vrefn_x $y_n $bus_x(vrefn) $y_n
        via $bus_x(vrefn) $y_n 2 3
        via $vrefp_x $y_p 3 4
        wire m3 $vrefp_x $y_p $bus_x(vrefp) $y_p
        via $bus_x(vrefp) $y_p 2 3
        lappend bus_span(vrefn) $y_n
        lappend bus_span(vrefp) $y_p
        lappend rail_span $y_n $y_p
        continue
    }
    lassign $shape_n($name) nf_n finger_n
    lassign $shape_p($name) nf_p finger_p
    mos switch_n$name nfet_01v8 $nfet_x $y $finger_n $nf_n
    mos switch_p$name pfet_01v8 $pfet_x $y $finger_p $nf_p
    set gate_y [expr {$y + $gate_offset($name)}]
    set source_y [expr {$y + $source_offset($name)}]
    set output_y [expr {$y + $output_offset($name)}]

    # gate line from the pin through both gate bars
    set via_n [gate_bar switch_n$name -1 $gate_y]
    set via_p [gate_bar switch_p$name 1 $gate_y]
    wire m2 $pin_x $gate_y $via_p $gate_y
    via $via_n $gate_y 1 2 v
    via $via_p $gate_y 1 2 v

    # Sources are the even strips and drains the odd ones. A one-finger pfet takes its
    # left strip as drain, so that its drain and source bars leave on opposite sides.
    set drains_n {}
    set sources_n {}
    for {set j 0} {$j <= $nf_n} {incr j} {
        if {$j % 2} {lappend drains_n [strip switch_n$name $j]} else {lappend sources_n [strip switch_n$name $j]}
    }
    set drains_p {}
    set sources_p {}
    for {set j 0} {$j <= $nf_p} {incr j} {
        set odd [expr {$j % 2}]
        if {$nf_p == 1} {set odd [expr {!$odd}]}
        if {$odd} {lappend drains_p [strip switch_p$name $j]} else {lappend sources_p [strip switch_p$name $j]}
    }

    # With one finger the generator draws the strips only over the diffusion, so the
    # sources are extended down to their bar.
    foreach {finger strips} [list $finger_n $sources_n $finger_p $sources_p] {
        foreach x $strips {
            rect m1 [expr {$x - 0.115}] [expr {$source_y - 0.16}] [expr {$x + 0.115}] [expr {$y - $finger / 2.0}]
        }
    }
    foreach x [concat $drains_n $drains_p] {
        via $x $y 1 2 s
    }
    foreach x [concat $sources_n $sources_p] {
        via $x $source_y 1 2 s
    }
    wire m2 [lindex $drains_n 0] $y [lindex $drains_p end] $y
    wire m2 $vrefn_x $source_y [lindex $sources_n end] $source_y
    wire m2 [lindex $sources_p 0] $source_y $vrefp_x $source_y
    via $vrefn_x $source_y 2 4
    via $vrefp_x $source_y 2 4
    lappend rail_span $source_y

    # output across the gap, down to its track and over to the bus
    set bus $bus_x($bottom($name))
    via $gap_x $y 2 3
    wire m3 $gap_x $y $gap_x $output_y $bus $output_y
    via $bus $output_y 2 3
    lappend bus_span($bottom($name)) $output_y

    pin g_$name m2 $pin_x $gate_y
}

ring p $tap_left $ring_low $tap_right $ring_high
ring n $well_left $ring_low $well_right $ring_high

# rails and buses
set rail_low [expr {[tcl::mathfunc::min {*}$rail_span] - 0.4}]
set rail_high [expr {[tcl::mathfunc::max {*}$rail_span] + 0.4}]
foreach x [list $vrefn_x $vrefp_x] {
    rect m4 [expr {$x - 0.4}] $rail_low [expr {$x + 0.4}] $rail_high
}
foreach name $buses {
    set x $bus_x($name)
    set low [expr {[tcl::mathfunc::min {*}$bus_span($name)] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$bus_span($name)] + 0.2}]
    rect m2 [expr {$x - 0.16}] $low [expr {$x + 0.16}] $high
    if {$name ni {vrefp vrefn}} {
        net $name m2 $x [expr {($low + $high) / 2.0}]
    }
}

# shield to the p-tap ring under the channel
set strap_y [expr {$shield_bottom + 0.6}]
wire m1 $tap_left $ring_low $tap_left $strap_y [expr {$shield_left + 0.6}] $strap_y
via [expr {$shield_left + 0.6}] $strap_y 1 2

# ---------------------------------------------------------------- labels
pin top m4 $spine_x $spine_top
pin vrefp m4 $vrefp_x [expr {($rail_low + $rail_high) / 2.0}]
pin vrefn m4 $vrefn_x [expr {($rail_low + $rail_high) / 2.0}]
pin vdd m1 $well_left $ring_high
pin vss m1 $tap_left $ring_high

select top cell
set bounds [box values]
puts [format "cdac area: %.2f um x %.2f um" \
    [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] \
    [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]]

# ---------------------------------------------------------------- output
writeall force
gds write cdac.gds
quit -noprompt
