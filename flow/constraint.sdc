# Timing constraints of sar_logic

# The period can be set through NECSAR_PERIOD_NS, to time the logic at a faster clock.
set period 83.333
if {[info exists ::env(NECSAR_PERIOD_NS)]} {
    set period $::env(NECSAR_PERIOD_NS)
}
set half_period [expr {$period / 2.0}]

# Clock
create_clock -name clk -period $period [get_ports clk]
set_input_transition 1.0 [get_ports clk]

# Derates
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# Control pins
# The bench moves start, test_en, redundant, force_code and reset at falling edges,
# and the pin buffers add up to 5 ns. The earliest change is taken at the rising edge
# itself, so a driver that launches them from a rising edge is covered too, and the
# reset release gets its removal check.
set control_inputs [get_ports {reset start test_en redundant force_code[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $control_inputs
set_input_delay -clock clk -max [expr {$half_period + 5.0}] $control_inputs
set_input_delay -clock clk -min 0.0 $control_inputs

# Comparator decision
# cmp comes from the SR latch, which holds the last decision until the comparator
# evaluates after the falling edge. The decision takes about 1.5 ns at the slow corner
# at 1 mV, and 10 ns also covers the latch, the boundary cell and smaller overdrives.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports cmp]
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# DAC and sampling controls
# The DAC has to settle within the high half-cycle of a trial, and 8 ns of that are left
# for the path from the clock pin to the switches. The logic gets 4 ns of it, from the
# clock pin to its port, and the boundary cell and the drivers the rest.
set analog_outputs [get_ports {sample dn[*] up[*]}]
set_load 0.01 $analog_outputs
set_output_delay -clock clk -max [expr {$period - 4.0}] $analog_outputs
set_output_delay -clock clk -min 0.0 $analog_outputs

# Chip pins
# code, done and cmp_out are read at the falling edge that follows the rising edge
# that launched them, and 10 ns of that half-cycle go to the pin buffers and the
# reader's setup time.
set pin_outputs [get_ports {code[*] done cmp_out}]
set_load 0.01 $pin_outputs
set_output_delay -clock clk -clock_fall -max 10.0 $pin_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $pin_outputs
