# necsar comparator core: preamp, StrongARM with SR latch, bias mirror
# Writes comparator.gds into the working folder; scripts/layout.tcl runs it.

# Every pair of devices is mirrored about x = 0, so each net of a differential pair
# sees the same wiring. Coordinates are in um.
cellname rename (UNNAMED) comparator
units internal
snap internal
drc off

# shared shapes: rect, wire, via, ring, pin and the rest
source [file join $root layout common shapes.tcl]
array set width {m1 0.23 m2 0.28 m3 0.3 m4 0.3}

# device placement
# A device left of the axis is the mirror image of its partner, and column 0 is the
# one next to the axis on both sides.
# The generator centres the cell's bounding box, so a device with gate contacts on one
# side only sits off its origin by half the contact's reach. The offset is undone here.
proc mos {name type x y w l nf args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf guard 0 {*}$args]
    set orient [expr {$x < 0 ? "h" : "0"}]
    set offset [expr {[string match p* $type] ? 0.18 : 0.155}]
    set origin $y
    if {[dict exists $args topc] && ![dict get $args topc]} {set origin [expr {$y - $offset}]}
    if {[dict exists $args botc] && ![dict get $args botc]} {set origin [expr {$y + $offset}]}
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $origin]
    identify $name
    set pitch [expr {$l + 0.29}]
    set contact [expr {[string match p* $type] ? 0.32 : 0.275}]
    set ::device($name) [list $x $y $w $nf $pitch [expr {$x < 0 ? -1 : 1}] $contact]
}

proc col {name j} {
    lassign $::device($name) x y w nf pitch sign
    expr {$x + $sign * ($j - $nf / 2.0) * $pitch}
}

proc gate {name k} {
    lassign $::device($name) x y w nf pitch sign
    expr {$x + $sign * ($k - ($nf - 1) / 2.0) * $pitch}
}

proc top {name} {
    lassign $::device($name) x y w nf pitch sign contact
    expr {$y + $w / 2.0 + $contact}
}

proc bottom {name} {
    lassign $::device($name) x y w nf pitch sign contact
    expr {$y - $w / 2.0 - $contact}
}

# A pair mirrored about the axis: NAME_l at -x and NAME_r at +x.
proc pair {name type x y w l nf args} {
    mos ${name}_l $type [expr {-$x}] $y $w $l $nf {*}$args
    mos ${name}_r $type $x $y $w $l $nf {*}$args
}

# Both halves of a mirrored shape: the body runs with s = -1 and s = +1.
proc mirrored {body} {
    foreach ::s {-1 1} {uplevel 1 $body}
}

# Metal1 bridge from a strip end to a gate pad (same net, as for a diode or dummy).
proc bridge {x1 x2 ypad} {
    rect m1 [expr {min($x1, $x2) - 0.115}] [expr {$ypad - 0.115}] [expr {max($x1, $x2) + 0.115}] [expr {$ypad + 0.115}]
}

# ---------------------------------------------------------------- bias mirror
# Twelve fingers of w = 5 share one diffusion: dummy, T T D T T, dummy, where each unit
# (T for the tail, D for the diode) is two fingers around its own drain.
set yB -11.3
mos bias nfet_01v8 0 $yB 5 1 12 botc 0
set netsBias {vss vss tail vss tail vss ibias vss tail vss tail vss vss}
set stripTop [expr {$yB + 2.5}]

# ibias gate bar, diode and dummy gates
rect m1 [expr {[gate bias 1] - 0.48}] [expr {[top bias] - 0.115}] [expr {[gate bias 10] + 0.48}] [expr {[top bias] + 0.115}]
rect m1 -0.115 [expr {$stripTop - 0.1}] 0.115 [top bias]
foreach {k j} {0 0 11 12} {
    bridge [col bias $j] [gate bias $k] [top bias]
    rect m1 [expr {[col bias $j] - 0.115}] [expr {$stripTop - 0.1}] [expr {[col bias $j] + 0.115}] [top bias]
}

# tail and vss tracks
set yTail [expr {$yB + 1.2}]
set yVss [expr {$yB - 1.2}]
wire m2 -5.16 $yTail 5.16 $yTail
wire m2 -8.6 $yVss 8.6 $yVss
foreach j {0 1 2 3 4 5 7 8 9 10 11 12} net [lreplace $netsBias 6 6] {
    via [col bias $j] [expr {$net eq "tail" ? $yTail : $yVss}] 1 2 v
}
foreach x {-8.6 8.6} {via $x $yVss 1 2 v}

# ibias pin
via -6.0 [top bias] 1 2
wire m2 -6.0 [top bias] -9.2 [top bias]

# ---------------------------------------------------------------- input pair
# Cross-quad: the upper row is A A B B and the lower row B B A A (A on inp, B on inn),
# five um fingers of l = 0.4, with a dummy at each row end.
mos pair_u nfet_01v8_lvt 0 3.6 5 0.4 4 topc 0
mos pair_d nfet_01v8_lvt 0 -3.6 5 0.4 4 botc 0
pair dummy_u nfet_01v8_lvt 2.31 3.6 5 0.4 1 topc 0
pair dummy_d nfet_01v8_lvt 2.31 -3.6 5 0.4 1 botc 0

# dummies tied to vss: gate to both strips, strips to the ring
mirrored {
    foreach {name pad end} {dummy_u 0.825 7.1 dummy_d -0.825 -7.1} {
        set inner [expr {$s * [col ${name}_r 0]}]
        set outer [expr {$s * [col ${name}_r 1]}]
        rect m1 [expr {$inner - $s * 0.115}] [expr {$pad - 0.115 * ($pad > 0 ? 1 : -1)}] \
            [expr {$outer + $s * 0.115}] [expr {$pad + 0.375 * ($pad > 0 ? 1 : -1)}]
        foreach x [list $inner $outer] {
            rect m1 [expr {$x - 0.115}] [expr {$pad > 0 ? 6.1 : -6.1}] [expr {$x + 0.115}] $end
        }
    }
}

# neutralising devices: three units of w = 4.665 a side under the lower row, top
# edges in line with the pair's so the gate bar reaches them
foreach {index x} {a 3.45 b 4.5 c 5.55} {
    pair neutral$index nfet_01v8_lvt $x -3.4325 4.665 0.15 1 botc 0
}

# gate bars in the gap between the rows
foreach {row y} {pair_u 0.825 pair_d -0.825} {
    rect m1 -1.215 [expr {$y - 0.115}] -0.165 [expr {$y + 0.115}]
    rect m1 0.165 [expr {$y - 0.115}] 1.215 [expr {$y + 0.115}]
}
mirrored {
    rect m1 [expr {$s * 3.305}] -0.94 [expr {$s * 5.695}] -0.71
}

# Input crossing. Each input drops from its upper bar on metal2, runs a metal3 bar
# across and lands on its lower bar on metal2, so both carry the same metal. Only
# inn's metal3 bar crosses the other net; inp's is its mirror image.
via -0.69 0.78 1 2
via 0.69 0.78 1 2
via 0.25 -0.78 1 2
via -0.25 -0.78 1 2
mirrored {
    set ybar [expr {0.35 * $s}]
    wire m2 [expr {-0.69 * $s}] 0.78 [expr {-0.69 * $s}] $ybar
    wire m3 [expr {-0.69 * $s}] $ybar [expr {0.25 * $s}] $ybar
    wire m2 [expr {0.25 * $s}] $ybar [expr {0.25 * $s}] -0.78
    via [expr {-0.69 * $s}] $ybar 2 3
    via [expr {0.25 * $s}] $ybar 2 3
}

# inputs to the pins and to the neutralising gates
wire m2 -0.69 0.78 -7.0 0.78
wire m2 0.69 0.78 7.0 0.78
mirrored {
    wire m2 [expr {$s * 1.1}] -0.78 [expr {$s * 4.5}] -0.78
    via [expr {$s * 1.1}] -0.78 1 2
    via [expr {$s * 4.5}] -0.78 1 2
}

# tail: row tracks over every source, joined by two risers from the mirror
# The risers change to metal3 only above the caps, which want 1.34 um to other metal3.
foreach {row y} {pair_u 5.0 pair_d -5.0} {
    wire m2 -3.0 $y 3.0 $y
    foreach j {0 2 4} {via [col $row $j] $y 1 2 v}
}
mirrored {
    set x [expr {$s * 3.0}]
    wire m2 $x $yTail $x -6.6
    wire m3 $x -6.6 $x 5.0
    via $x -6.6 2 3
    foreach y {-5.0 5.0} {via $x $y 2 3 v}
}

# Drains to the pre_n (left) and pre_p (right) spines. In the lower row the two tracks
# cross, so they part only over the middle of the row and share y = -2.6 elsewhere.
wire m2 -0.69 2.6 -4.5 2.6
wire m2 0.69 2.6 4.5 2.6
wire m2 -0.69 -2.2 1.1 -2.2 1.1 -2.6 5.77 -2.6
wire m2 0.69 -3.0 -1.1 -3.0 -1.1 -2.6 -5.77 -2.6
via [col pair_u 1] 2.6 1 2 v
via [col pair_u 3] 2.6 1 2 v
via [col pair_d 1] -2.2 1 2 v
via [col pair_d 3] -3.0 1 2 v
foreach index {a b c} {
    foreach j {0 1} {
        via [col neutral${index}_r $j] -2.6 1 2 v
        via [col neutral${index}_l $j] -2.6 1 2 v
    }
}
mirrored {
    set x [expr {$s * 4.5}]
    wire m3 $x -2.6 $x 13.98
    via $x -2.6 2 3 v
    via $x 2.6 2 3 v
}

ring p -6.8 -7.1 6.8 7.1
ring p -8.6 -14.8 8.6 -7.8
foreach x {-6.0 -3.0 3.0 6.0} {rect m1 [expr {$x - 0.115}] -7.8 [expr {$x + 0.115}] -7.1}

# ---------------------------------------------------------------- band-limiting caps
# Over the mirror, the bottom plate (vss) shields it. The left cap is flipped so both
# bottom-plate strips face outwards.
set capcell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 5 l 5]
foreach {name x orient} {cap_l -5.9 h cap_r 5.9 0} {
    box values 0 0 0 0
    getcell $capcell $orient child 0 0 parent [um $x] [um $yB]
    identify $name
}
mirrored {
    set x [expr {$s * 4.5}]
    wire m4 $x [expr {$yB + 1.9}] $x -2.6
    via $x -2.6 3 4
    via [expr {$s * 8.4}] $yVss 2 3 v
}

# ---------------------------------------------------------------- preamp loads
mos load pfet_01v8_lvt 0 11.0 4 2 2 botc 0
mirrored {
    set drain [expr {$s * 2.29}]
    rect m1 [expr {$drain + $s * 0.115}] 12.9 [expr {$s * 1.5}] [expr {[top load] + 0.115}]
    wire m2 $drain 11.0 [expr {$s * 4.5}] 11.0
    via $drain 11.0 1 2 v
    via [expr {$s * 4.5}] 11.0 2 3 v
}
rect m1 -0.115 8.2 0.115 9.0

# ---------------------------------------------------------------- StrongARM, PMOS
mos input pfet_01v8_lvt 0 17.3 6 0.6 2 topc 0
pair tail pfet_01v8 2.9 17.3 1 0.15 1 botc 0
pair cross pfet_01v8_lvt 1.21 22.6 2 0.35 1 botc 0

# preamp outputs to the input gates
mirrored {
    set x [expr {$s * 0.445}]
    wire m3 [expr {$s * 4.5}] [bottom input] $x [bottom input]
    via $x [bottom input] 1 3
}

# clocked tail: drains to the input sources, sources to the ring
wire m2 -2.68 17.3 2.68 17.3
via 0 17.3 1 2 v
mirrored {
    via [expr {$s * 2.68}] 17.3 1 2 v
    wire m1 [expr {$s * 3.12}] 17.3 [expr {$s * 5.0}] 17.3
}

# din and dip up to the cross-coupled sources
mirrored {
    rect m1 [expr {$s * 0.89 - 0.115}] 20.3 [expr {$s * 0.89 + 0.115}] 21.6
}

ring n -5.0 8.2 5.0 24.7

# ---------------------------------------------------------------- StrongARM, NMOS
pair reset_in nfet_01v8 0.55 28.0 0.6 0.15 1 botc 0
pair latch nfet_01v8 1.9 28.0 1 0.3 1 topc 0
pair reset_out nfet_01v8 3.2 28.0 0.6 0.15 1 botc 0

# clock bar on metal3 over the reset gates, up to the pin and down to the PMOS tail
rect m3 -3.35 28.365 3.35 28.785
foreach x {-3.2 -0.55 0.55 3.2} {via $x 28.575 1 3}
via 0 28.575 3 4
mirrored {
    set x [expr {$s * 2.9}]
    via $x 28.575 3 4
    wire m4 $x 28.575 $x 18.12
    via $x 18.12 1 4
}

# latn side (right) and latp side (left), mirrored shapes
mirrored {
    # cross-coupled PMOS gate pad out to its riser
    rect m1 [expr {$s * 1.21}] 23.805 [expr {$s * 2.26}] 24.035
    via [expr {$s * 2.1}] 23.92 1 2
    # NMOS gate pad out to its riser
    rect m1 [expr {$s * 1.9}] 27.11 [expr {$s * 2.61}] 27.34
    via [expr {$s * 2.45}] 27.225 1 2
    # PMOS drain riser
    via [expr {$s * 1.53}] 22.6 1 2 v
    # NMOS drain joined to the reset drain, which drops to the bus
    rect m1 [expr {$s * 2.08}] 27.87 [expr {$s * 3.095}] 28.13
    rect m1 [expr {$s * 2.98 - 0.115}] 27.14 [expr {$s * 2.98 + 0.115}] 27.7
    via [expr {$s * 2.98}] 27.3 1 2 v
    # din or dip from the cross-coupled source up to its reset switch
    via [expr {$s * 0.83}] 23.0 1 2 v
    rect m1 [expr {$s * 0.77 - 0.115}] 27.14 [expr {$s * 0.77 + 0.115}] 27.7
    via [expr {$s * 0.83}] 27.3 1 2 v
    wire m2 [expr {$s * 0.83}] 23.0 [expr {$s * 0.83}] 27.3
    # vss strips to the ring and to the bar above
    foreach x {0.33 3.42} {
        rect m1 [expr {$s * $x - 0.115}] 26.5 [expr {$s * $x + 0.115}] 27.7
    }
    rect m1 [expr {$s * 1.605 - 0.115}] 28.5 [expr {$s * 1.605 + 0.115}] 29.1
}

# Each bus is metal3 in the channel between the PMOS and NMOS rows, latp on the upper
# track and latn on the lower one. The risers are metal2, at the same places on both
# sides. Bus tracks that swap at the axis were tried and left a larger offset.
set busP 25.8
set busN 25.1
foreach {s own other} {1 busN busP -1 busP busN} {
    set ownY [set $own]
    set otherY [set $other]
    # drain risers to the own bus, gate risers to the other side's bus
    wire m2 [expr {$s * 1.53}] 22.6 [expr {$s * 1.53}] $ownY
    wire m2 [expr {$s * 2.98}] 27.3 [expr {$s * 2.98}] $ownY
    wire m2 [expr {$s * 2.1}] 23.92 [expr {$s * 2.1}] $otherY
    wire m2 [expr {$s * 2.45}] 27.225 [expr {$s * 2.45}] $otherY
    foreach x {1.53 2.98} {via [expr {$s * $x}] $ownY 2 3}
    rect m2 [expr {$s * 1.96}] [expr {$otherY - 0.19}] [expr {$s * 2.59}] [expr {$otherY + 0.19}]
    via [expr {$s * 2.275}] $otherY 2 3
}
wire m3 -2.45 $busN 2.98 $busN
wire m3 -2.98 $busP 2.45 $busP

# vss bar between the NMOS rows
rect m1 -5.0 28.985 5.0 29.215

# ---------------------------------------------------------------- SR latch
# Two NOR gates, NMOS below and PMOS above, gates joined across the rings like a
# standard cell: x = 2.6 takes latn or latp, x = 3.8 the other gate's output.
pair nor_in nfet_01v8 2.6 30.0 0.65 0.15 1 botc 0
pair nor_fb nfet_01v8 3.8 30.0 0.65 0.15 1 botc 0
pair nor_pin pfet_01v8 2.6 34.0 1.5 0.15 1 topc 0
pair nor_pfb pfet_01v8 3.8 34.0 1.5 0.15 1 topc 0

mirrored {
    foreach x {2.38 4.02} {
        rect m1 [expr {$s * $x - 0.115}] 29.1 [expr {$s * $x + 0.115}] 29.675
    }
    # NMOS outputs and PMOS series node
    rect m1 [expr {$s * 2.82}] 29.85 [expr {$s * 3.58}] 30.15
    rect m1 [expr {$s * 2.82}] 33.85 [expr {$s * 3.58}] 34.15
    # vdd strip and output strip up
    rect m1 [expr {$s * 2.38 - 0.115}] 34.75 [expr {$s * 2.38 + 0.115}] 35.8
    rect m1 [expr {$s * 4.02 - 0.115}] 34.75 [expr {$s * 4.02 + 0.115}] 35.16
    # gate links and the latch node riser
    foreach x {2.6 3.8} {
        wire m2 [expr {$s * $x}] 30.6 [expr {$s * $x}] 32.93
        via [expr {$s * $x}] 30.6 1 2
        via [expr {$s * $x}] 32.93 1 2
    }
    wire m2 [expr {$s * 2.6}] 28.0 [expr {$s * 2.6}] 30.6
    via [expr {$s * 2.6}] 28.0 1 2
    # output riser to the pin
    via [expr {$s * 3.2}] 30.0 1 2
    via [expr {$s * 4.02}] 35.0 1 2 v
    wire m2 [expr {$s * 3.2}] 30.0 [expr {$s * 3.2}] 36.6
    wire m2 [expr {$s * 3.2}] 35.0 [expr {$s * 4.02}] 35.0
}

# out to the left feedback gate, outb to the right one
wire m3 3.2 31.2 -3.8 31.2
via 3.2 31.2 2 3
via -3.8 31.2 2 3
wire m3 -3.2 31.9 3.8 31.9
via -3.2 31.9 2 3
via 3.8 31.9 2 3

ring p -5.0 26.5 5.0 31.3
ring n -5.0 32.3 5.0 35.8

# clock pin
wire m4 0 28.575 0 36.6

# ---------------------------------------------------------------- supplies
mirrored {
    # vdd straps on metal2 from the lower n-well to the upper one
    set x [expr {$s * 5.5}]
    wire m2 $x 20.0 $x 34.0
    wire m2 [expr {$s * 5.0}] 20.0 $x 20.0
    wire m2 [expr {$s * 5.0}] 34.0 $x 34.0
    via [expr {$s * 5.0}] 20.0 1 2 v
    via [expr {$s * 5.0}] 34.0 1 2 v
    # vss straps on metal3 from the pair ring to the latch ring
    set x [expr {$s * 6.1}]
    wire m3 $x 7.1 $x 28.0
    via $x 7.1 1 3
    wire m1 [expr {$s * 5.0}] 28.0 $x 28.0
    via $x 28.0 1 3
}

# ---------------------------------------------------------------- labels
pin inp m2 -7.0 0.78
pin inn m2 7.0 0.78
pin lclk m4 0 36.6
pin ibias m2 -9.2 [top bias]
pin out m2 3.2 36.6
pin outb m2 -3.2 36.6
pin vdd m1 0 35.8
pin vss m1 0 -14.8

net pre_n m3 -4.5 6.0
net pre_p m3 4.5 6.0
net tail m2 0 $yTail
net xlatch_tail m2 0 17.3
net xlatch_dip m2 -0.83 25.5
net xlatch_din m2 0.83 25.5
net xlatch_latp m3 0 $busP
net xlatch_latn m3 0 $busN
net xlatch_reset_mid m1 -3.2 34.0
net xlatch_set_mid m1 3.2 34.0

# ---------------------------------------------------------------- output
select top cell
writeall force
gds write comparator.gds
quit -noprompt
