# Clock-to-port reader on a two-register netlist with annotated delays, run in openroad
#
#   NECSAR_DELAYS="CLK_TO_Q_A BUFFER_A CLK_TO_Q_B BUFFER_B" NECSAR_PORTS="a b" openroad -exit ...

set here [file dirname [file normalize [info script]]]
set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
read_lef [file join $cells techlef sky130_fd_sc_hd__nom.tlef]
read_lef [file join $cells lef sky130_fd_sc_hd.lef]
read_liberty [file join $cells lib sky130_fd_sc_hd__ss_n40C_1v60.lib]
read_verilog [file join $here flow_clock_to_port.v]
link_design clock_to_port_case

# Port a is read at the falling edge and port b at the rising one, as the pins and the DAC
# controls are in the flow's constraints.
create_clock -name clk -period 20.0 [get_ports clk]
set_input_delay -clock clk 1.0 [get_ports d]
set_output_delay -clock clk -clock_fall 3.0 [get_ports a]
set_output_delay -clock clk 4.0 [get_ports {b c}]
set_propagated_clock [all_clocks]

lassign $::env(NECSAR_DELAYS) clock_a buffer_a clock_b buffer_b
set_assigned_delay -cell -from register_a/CLK -to register_a/Q $clock_a
set_assigned_delay -cell -from buffer_a/A -to buffer_a/X $buffer_a
set_assigned_delay -cell -from register_b/CLK -to register_b/Q $clock_b
set_assigned_delay -cell -from buffer_b/A -to buffer_b/X $buffer_b

source [file join $here .. .. flow clock_to_port.tcl]
if {[catch {clock_to_port [get_ports $::env(NECSAR_PORTS)]} delay]} {
    puts "error: $delay"
} else {
    puts [format "clock_to_port_ns = %.4f" $delay]
}
