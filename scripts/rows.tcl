# Two-column text rows as the benches write them

namespace eval rows {}

# Each row of a file as {line_number first second}, with blank lines and
# '#' comments left out. A row of any other width is an error that names the
# expected form.
proc rows::read {path form} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "$path:$number: expected $form, got '$line'"
        }
        lappend rows [list $number {*}$line]
    }
    return $rows
}

# The file that a post script reads: the one named on its command line, else
# the bench's file in the run folder that signoff gives, else one here
proc rows::input {arguments name} {
    if {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return [file join $::env(SIGNOFF_DIR) $name]
    }
    return $name
}
