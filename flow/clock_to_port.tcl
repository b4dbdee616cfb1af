# Clock-to-port delay of a set of output ports, for openroad after the design is timed

# The latest arrival over the ports, from the clock pin's edge through the clock tree,
# the register and the output buffer. It is the delay that the logic adds ahead of
# whatever the ports drive. A port without a timed path is an error, since the
# worst delay would then leave it out.
proc clock_to_port {ports} {
    set latest ""
    set ends {}
    foreach path_end [find_timing_paths -to $ports -path_delay max -group_path_count 1000 -endpoint_path_count 1] {
        set arrival [get_property [lindex [get_property $path_end points] end] arrival]
        if {$latest eq "" || $arrival > $latest} {
            set latest $arrival
        }
        lappend ends [get_full_name [get_property $path_end endpoint]]
    }
    set names [lmap port $ports {get_full_name $port}]
    foreach name $names {
        if {$name ni $ends} {
            error "output $name has no timed path"
        }
    }
    return $latest
}
