# necsar sampling gate: CMOS transmission gate with switched bodies
# Writes tgate.gds into the working folder; scripts/layout.tcl runs it.

# Coordinates are in um.
cellname rename (UNNAMED) tgate
units internal
snap internal
drc off

# device sizes from the schematic
set schematic [file join $root cells tgate.spice]
if {![file readable $schematic]} {
    error "cannot read $schematic"
}
set channel [open $schematic r]
foreach line [split [read $channel] \n] {
    set line [lindex [split $line ";$"] 0]
    if {![regexp -nocase {^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+(.*)$} \
            $line -> name drain gate source body model params]} {
        continue
    }
    if {![regexp {(?:^|\s)w=([0-9.]+)} $params -> w] || ![regexp {(?:^|\s)l=([0-9.]+)} $params -> l]} {
        error "$name in $schematic has no w= or l="
    }
    set size($name) [list $model $w $l]
}
close $channel
foreach name {xn xp xpwell_track xnwell_track xpwell_hold xnwell_hold} {
    if {![info exists size($name)]} {
        error "$schematic has no device $name"
    }
}

# shared shapes: rect, wire, via, ring, pin and the rest
source [file join $root layout common shapes.tcl]
array set width {m1 0.23 m2 0.28 m3 0.3}

# Straight p-tap along y from x1 to x2.
proc ptap {x1 x2 y} {
    tech unlock *
    box values [um $x1] [um $y] [um $x2] [um $y]
    box grow c 0.085um
    paint li
    pushbox
    box grow e -0.3um
    box grow w -0.3um
    paint psc
    popbox
    paint psd
    tech revert
    tapmetal $x1 $y $x2 $y
}

# Deep n-well on box x1 y1 x2 y2 with the n-well ring that the kit asks for (0.4 um out,
# 1.03 um in) and an n-tap ring along the middle of it.
proc deepwell {x1 y1 x2 y2} {
    rect dnwell $x1 $y1 $x2 $y2
    set out 0.4
    set in 1.03
    rect nwell [expr {$x1 - $out}] [expr {$y1 - $out}] [expr {$x2 + $out}] [expr {$y1 + $in}]
    rect nwell [expr {$x1 - $out}] [expr {$y2 - $in}] [expr {$x2 + $out}] [expr {$y2 + $out}]
    rect nwell [expr {$x1 - $out}] [expr {$y1 - $out}] [expr {$x1 + $in}] [expr {$y2 + $out}]
    rect nwell [expr {$x2 - $in}] [expr {$y1 - $out}] [expr {$x2 + $out}] [expr {$y2 + $out}]
    set inset 0.315
    set tx1 [expr {$x1 + $inset}]
    set ty1 [expr {$y1 + $inset}]
    set tx2 [expr {$x2 - $inset}]
    set ty2 [expr {$y2 - $inset}]
    tech unlock *
    box values [um $tx1] [um $ty1] [um $tx2] [um $ty2]
    sky130::guard_ring_draw nsc nsd
    tech revert
    foreach {a b c d} [list $tx1 $ty1 $tx2 $ty1  $tx1 $ty2 $tx2 $ty2  $tx1 $ty1 $tx1 $ty2  $tx2 $ty1 $tx2 $ty2] {
        tapmetal $a $b $c $d
    }
}

# device placement
# Fingers of at most 5 um. The kit's models are binned on the finger width, and narrow
# fingers cost on-resistance: at ss_cold 2 um fingers gave a 509 Ohm peak against the
# schematic's 431 Ohm, and 4 and 5 um fingers 460 Ohm, inside the 3.2 ns tracking budget.
# An even count puts `in` on both outer strips, so `out`, the array's top plate, has only
# inner strips shared by two fingers.
proc fingers {w} {
    if {$w <= 5} {return 1}
    set nf 2
    while {$w / $nf > 5} {incr nf 2}
    return $nf
}

# Draws the device's cell and reads back where the generator put the diffusion contacts,
# so pitch and centre follow the kit for any size and threshold flavour.
proc device {name args} {
    lassign $::size($name) model w l
    set nf [fingers $w]
    set finger [expr {$w / $nf}]
    if {abs(round($finger * 200) - $finger * 200) > 1e-6} {
        error "$name: $w um in $nf fingers is off the 5 nm grid"
    }
    set cell [magic::gencell_makecell sky130::$model w $finger l $l nf $nf guard 0 {*}$args]
    load $cell
    select top cell
    select area [expr {[string match *pfet* $model] ? "pdc" : "ndc"}]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    load tgate
    set pitch [expr {(($x2 - $x1) / 200.0 - 0.17) / $nf}]
    set ::device($name) [dict create cell $cell nf $nf w $finger pitch $pitch \
        dx [expr {($x1 + $x2) / 400.0}] dy [expr {($y1 + $y2) / 400.0}] \
        contact [expr {[string match *pfet* $model] ? 0.32 : 0.275}] \
        half [expr {$nf * $pitch / 2.0 + 0.145}]]
}

proc param {name key} {
    dict get $::device($name) $key
}

# Places the device with its diffusion centred on x y.
proc place {name x y} {
    box values 0 0 0 0
    getcell [param $name cell] 0 child 0 0 parent \
        [um [expr {$x - [param $name dx]}]] [um [expr {$y - [param $name dy]}]]
    identify $name
    dict set ::device($name) x $x
    dict set ::device($name) y $y
}

# source and drain strip j, counted from the left
proc col {name j} {
    expr {[param $name x] + ($j - [param $name nf] / 2.0) * [param $name pitch]}
}

proc gate {name k} {
    expr {[param $name x] + ($k - ([param $name nf] - 1) / 2.0) * [param $name pitch]}
}

proc top {name} {
    expr {[param $name y] + [param $name w] / 2.0}
}

proc bottom {name} {
    expr {[param $name y] - [param $name w] / 2.0}
}

# centre of the gate contact row above or below the diffusion
proc gatepad {name side} {
    if {$side eq "top"} {
        expr {[top $name] + [param $name contact]}
    } else {
        expr {[bottom $name] - [param $name contact]}
    }
}

device xn topc 1 botc 1
device xp topc 1 botc 0
foreach name {xpwell_track xnwell_track xpwell_hold xnwell_hold} {
    device $name topc 1 botc 0
}
foreach name [array names device] {
    set half($name) [param $name half]
}

# ---------------------------------------------------------------- floor plan
# The nfet sits at the top in an isolated p-well over deep n-well and the pfet at the
# bottom in its own n-well. Metal3 spines run the full height, `in` on the left edge and
# `out` on the right one with sb and s between them, so the level above can mirror the
# cell and reach every port from either rail.
set xIn 0.3
set xSb 2.2
set xS 4.1

# pfet row: xnwell_track left of xp, diffusion tops in line so one bar takes every gate
set ringPL 0.75
set xNwellTrack [expr {$ringPL + 0.45 + $half(xnwell_track)}]
set xP [expr {$xNwellTrack + $half(xnwell_track) + 0.28 + $half(xp)}]
set ringPR [expr {$xP + $half(xp) + 0.45}]

# Rows, from the bottom: vss rail, pfet row in its n-well, the gap that the deep n-well
# must keep from any other n-well (4.5 um), the isolated p-well, and vdd on the deep
# n-well's ring.
set yVss 0.24
set ringPB 0.9
set wP [param xp w]
set yP [expr {$ringPB + 0.45 + $wP / 2.0}]
set ringPT [expr {$yP + $wP / 2.0 + 0.75}]
set gapBottom [expr {$ringPT + 0.265}]
set deepBottom [expr {$gapBottom + 4.51}]

set wN [param xn w]
set ringNB [expr {$deepBottom + 1.03 + 0.35}]
set yN [expr {$ringNB + 0.7 + $wN / 2.0}]
set ringNT [expr {$yN + $wN / 2.0 + 0.7}]
set deepTop [expr {$ringNT + 0.35 + 1.03}]

set deepLeft 0.4
set ringNL [expr {$deepLeft + 1.03 + 0.35}]
set xPwellTrack [expr {$ringNL + 0.45 + $half(xpwell_track)}]
set xN [expr {$xPwellTrack + $half(xpwell_track) + 0.28 + $half(xn)}]
set ringNR [expr {$xN + $half(xn) + 0.45}]
set deepRight [expr {$ringNR + 0.35 + 1.03}]

set cellRight [expr {max($ringPR + 0.265, $deepRight + 0.4)}]
set xOut [expr {$cellRight - 0.3}]

# in on the even strips of a switch and its body switch's right strip, out on the odd
# ones, each joined on metal2 to its column
proc strips {device track yIn yOut} {
    global xIn xOut
    for {set j 0} {$j <= [param $device nf]} {incr j} {
        via [col $device $j] [expr {$j % 2 ? $yOut : $yIn}] 1 2 v
    }
    via [col $track 1] $yIn 1 2 v
    wire m2 $xIn $yIn [col $device [param $device nf]] $yIn
    wire m2 [col $device 1] $yOut $xOut $yOut
}

# ---------------------------------------------------------------- pfet row
set wTrack [param xnwell_track w]
place xp $xP $yP
place xnwell_track $xNwellTrack [expr {$yP + $wP / 2.0 - $wTrack / 2.0}]
ring n $ringPL $ringPB $ringPR $ringPT

# sb bar over every gate contact
set ySbBar [gatepad xp top]
rect m1 [expr {$xNwellTrack - 0.155}] [expr {$ySbBar - 0.115}] \
    [expr {[gate xp [expr {[param xp nf] - 1}]] + 0.155}] [expr {$ySbBar + 0.115}]
via $xSb $ySbBar 1 3

# in on the even strips and the track's right strip, out on the odd strips
set yInP [expr {[top xp] - $wTrack / 2.0}]
set yOutP [expr {$yP - 0.4}]
strips xp xnwell_track $yInP $yOutP

# track's left strip to the n-well tap
rect m1 $ringPL [expr {$yInP - $wTrack / 2.0}] [col xnwell_track 0] [expr {$yInP + $wTrack / 2.0}]

# ---------------------------------------------------------------- isolated p-well
set wBody [param xpwell_track w]
place xn $xN $yN
place xpwell_track $xPwellTrack [expr {[top xn] - $wBody / 2.0}]
ring p $ringNL $ringNB $ringNR $ringNT
deepwell $deepLeft $deepBottom $deepRight $deepTop

# The generator alternates the gate contacts of a short multi-finger nfet between the
# top and the bottom, so both rows get an s bar.
set ySTop [gatepad xn top]
set ySBottom [gatepad xn bottom]
rect m1 [expr {$xPwellTrack - 0.145}] [expr {$ySTop - 0.115}] \
    [expr {[gate xn [expr {[param xn nf] - 1}]] + 0.145}] [expr {$ySTop + 0.115}]
rect m1 [expr {min([gate xn 0], $xS) - 0.16}] [expr {$ySBottom - 0.115}] \
    [expr {[gate xn [expr {[param xn nf] - 2}]] + 0.145}] [expr {$ySBottom + 0.115}]
via $xS $ySTop 1 3
via $xS $ySBottom 1 3

set yInN [expr {[top xn] - $wBody / 2.0}]
set yOutN [expr {$yN - 0.4}]
strips xn xpwell_track $yInN $yOutN

rect m1 $ringNL [expr {$yInN - $wBody / 2.0}] [col xpwell_track 0] [expr {$yInN + $wBody / 2.0}]

# ---------------------------------------------------------------- hold switches
# xpwell_hold sits in the substrate over a vss tap; xnwell_hold sits in a tongue of the
# deep n-well's ring, which holds it at vdd and keeps it clear of the 4.5 um rule.
set yTapGap [expr {$gapBottom + 0.35}]
set wHoldN [param xpwell_hold w]
set wHoldP [param xnwell_hold w]
set xPwellHold [expr {$xSb + 0.45}]
set yPwellHold [expr {$yTapGap + 0.145 + 0.28 + $wHoldN / 2.0}]
set xNwellHold [expr {$xS + 0.5}]
set tongueBottom [expr {$gapBottom + 1.285}]
set yNwellHold [expr {$tongueBottom + 0.32 + $wHoldP / 2.0}]

place xpwell_hold $xPwellHold $yPwellHold
place xnwell_hold $xNwellHold $yNwellHold
rect nwell [expr {$xNwellHold - $half(xnwell_hold) - 0.25}] $tongueBottom \
    [expr {$xNwellHold + $half(xnwell_hold) + 0.25}] $deepBottom

# vss: tap under xpwell_hold, strap down the left edge to the rail
ptap $xIn [col xpwell_hold 0] $yTapGap
rect m1 [expr {[col xpwell_hold 0] - 0.115}] $yTapGap [expr {[col xpwell_hold 0] + 0.115}] [bottom xpwell_hold]
wire m1 $xIn $yVss $xIn $yTapGap

# gates out to their spines over the left strips
set yGateHoldN [gatepad xpwell_hold top]
rect m1 [expr {$xSb - 0.16}] [expr {$yGateHoldN - 0.115}] [expr {$xPwellHold + 0.145}] [expr {$yGateHoldN + 0.115}]
via $xSb $yGateHoldN 1 3
set yGateHoldP [gatepad xnwell_hold top]
rect m1 [expr {$xS - 0.16}] [expr {$yGateHoldP - 0.115}] [expr {$xNwellHold + 0.155}] [expr {$yGateHoldP + 0.115}]
via $xS $yGateHoldP 1 3

# pwell from the p-tap ring down to xpwell_hold, over the deep n-well's ring on metal2
set x [col xpwell_hold 1]
via $x $yPwellHold 1 2
via $x $ringNB 1 2
wire m2 $x $yPwellHold $x $ringNB

# nwell from the pfet row's tap up to xnwell_hold, vdd from its source up to the ring
set x [col xnwell_hold 0]
rect m1 [expr {$x - 0.115}] $ringPT [expr {$x + 0.115}] [bottom xnwell_hold]
set x [col xnwell_hold 1]
via $x $yNwellHold 1 2
via $x [expr {$deepBottom + 0.315}] 1 2
wire m2 $x $yNwellHold $x [expr {$deepBottom + 0.315}]

# ---------------------------------------------------------------- rails and spines
ptap 0.3 [expr {$cellRight - 0.3}] $yVss
set yVdd [expr {$deepTop - 0.315}]
rect m1 0 [expr {$yVdd - 0.24}] $cellRight [expr {$yVdd + 0.24}]
rect m1 0 [expr {$yVss - 0.24}] $cellRight [expr {$yVss + 0.24}]

foreach x [list $xIn $xSb $xS $xOut] {
    wire m3 $x $yVss $x $yVdd
}
foreach y [list $yInP $yInN] {
    via $xIn $y 2 3
}
foreach y [list $yOutP $yOutN] {
    via $xOut $y 2 3
}

# ---------------------------------------------------------------- labels
# Labels sit clear of the contacts, which would otherwise take them off the metal.
set yPin [expr {$deepBottom - 0.8}]
pin in m3 $xIn $yPin
pin out m3 $xOut $yPin
pin s m3 $xS $yPin
pin sb m3 $xSb $yPin
pin vdd m1 [expr {$cellRight / 2.0}] [expr {$yVdd + 0.18}]
pin vss m1 [expr {$cellRight / 2.0}] [expr {$yVss - 0.18}]

net pwell m2 [col xpwell_hold 1] [expr {($yPwellHold + $ringNB) / 2.0}]
net nwell m1 [col xnwell_hold 0] [expr {($ringPT + [bottom xnwell_hold]) / 2.0}]

# ---------------------------------------------------------------- output
select top cell
gds write tgate.gds
quit -noprompt
