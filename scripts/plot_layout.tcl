# Picture of a drawn cell, doc/CELL_layout.png, from the GDS of make layout
# Run from anywhere: tclsh scripts/plot_layout.tcl CELL "caption" ?width height?

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "plot_layout: $message"
    exit 1
}

if {[llength $argv] != 2 && [llength $argv] != 4} {
    fail {usage: plot_layout.tcl CELL "caption" ?width height?}
}
lassign $argv cell title width height
if {![regexp {^[a-z_]+$} $cell]} {
    fail "'$cell' is no cell name"
}
set gds [file join $root build layout $cell.gds]
set macro [file join $root scripts plot_layout.py]
set png [file join $root doc ${cell}_layout.png]
set limit 200000
if {$width ne ""} {
    if {![string is integer -strict $width] || ![string is integer -strict $height]} {
        fail "width and height must be whole numbers of pixels"
    }
    set ::env(PLOT_WIDTH) $width
    set ::env(PLOT_HEIGHT) $height
}

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set lyp [file join $::env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]
foreach path [list $gds $macro $lyp] {
    if {![file readable $path]} {
        fail "cannot read $path (run make layout first for the GDS)"
    }
}
if {[auto_execok klayout] eq ""} {
    fail "klayout is not on the PATH"
}

# The caption names the GDS and when make layout wrote it.
set stamp [clock format [file mtime $gds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set ::env(PLOT_GDS) $gds
set ::env(PLOT_PNG) $png.new
set ::env(PLOT_LYP) $lyp
set ::env(PLOT_CAPTION) "$title\nbuild/layout/$cell.gds of make layout\nwritten $stamp"

file delete -force $png.new
if {[catch {exec klayout -zz -r $macro 2>@1} message]} {
    fail "klayout failed: $message"
}
if {![file exists $png.new] || [file size $png.new] == 0} {
    fail "klayout wrote no picture"
}
if {[file size $png.new] > $limit} {
    file delete -force $png.new
    fail "the picture is over $limit bytes"
}
file rename -force $png.new $png
puts "plot_layout: wrote doc/${cell}_layout.png ([file size $png] bytes)"
