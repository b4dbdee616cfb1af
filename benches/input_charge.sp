* input_charge: comparator differential input charge against the differential input while the array samples

* includes
.include ../cells/comparator.spice
.include array_load.spice

* options
.option reltol=1e-5 chgtol=1e-17

* parameters
* Each point is its own transient, a step from a balanced input to vd held for the two sampling cycles, as
* the top plates see it after a conversion. We do not use a slow ramp, because the preamp output that the
* input turns off carries no current and keeps charging for microseconds, so a ramp's curve depends on how
* long each side has been off. Halving the time step moved the figure by 0.0003 LSB at tt.
.param vd=0
.param step_start=10n
.param step_end={step_start+1n}
.param sample_end={step_start+2/fclk}
.csparam sample_end_time = {sample_end}

* sources
vsupply vdd 0 {vdd}
vground vss 0 0
ibias_in vdd ibias {ibias}

* each side at vcm +- vd/2, through the source resistor onto one side's array
vsig_p src_p 0 pwl(0 {vcm} {step_start} {vcm} {step_end} {vcm+vd/2})
vsig_n src_n 0 pwl(0 {vcm} {step_start} {vcm} {step_end} {vcm-vd/2})
rsrc_p src_p top_p {rsrc}
rsrc_n src_n top_n {rsrc}
xload_p top_p vss array_load
xload_n top_n vss array_load
vsense_p top_p inp 0
vsense_n top_n inn 0

* Latch clock held high, so the StrongARM sits in reset.
vclk clk_src 0 {vdd}
rclk clk_src clk_in 50
xclk1 clk_in vss vss vdd vdd clk_mid sky130_fd_sc_hd__inv_2
xclk2 clk_mid vss vss vdd vdd lclk sky130_fd_sc_hd__inv_2

* device under test
.nodeset v(out)=0 v(outb)={vdd}
xdut inp inn lclk ibias out outb vdd vss comparator

* logic bridge loads
xbuf_out out vss vss vdd vdd out_logic sky130_fd_sc_hd__buf_2
xbuf_outb outb vss vss vdd vdd outb_logic sky130_fd_sc_hd__buf_2
cw_out out vss 5f $ wire-load estimate, comparator to the logic bridge
cw_outb outb vss 5f $ wire-load estimate, comparator to the logic bridge

* A copy of one side's array alone gives the capacitance that sets the LSB of charge.
vprobe_array probe_array 0 {vcm} ac 1
xarray_probe probe_array vss array_load

* probes
.save i(vsense_p) i(vsense_n) i(vprobe_array)

* control
.control
set num_threads=1

* results live in the const plot, so every analysis below can reach them
let side_capacitance_ff = 0
let points = 33
let inputs = vector(points) * 0.05 - 0.8
let charge = inputs * 0
let reference = 0
let k = 0
let target = 0
let row_input = 0
let row_charge = 0

* side capacitance at mid-range
ac lin 1 1e6 1e6
let side_capacitance_ff = -imag(i(vprobe_array)) / (2 * pi * 1e6) * 1e15
let side_capacitance_f = side_capacitance_ff * 1e-15
echo "side_capacitance_f = $&side_capacitance_f" > side_capacitance.txt

* charge into each input pin over the step and the sampling phase
let k = 0
while k < points
  let target = inputs[k]
  alterparam vd = $&target
  reset
  tran 0.1n $&sample_end_time 0 0.5n
  meas tran charge_p integ i(vsense_p) from=0 to=$&sample_end_time > /dev/null
  meas tran charge_n integ i(vsense_n) from=0 to=$&sample_end_time > /dev/null
  let charge[k] = charge_p - charge_n
  let k = k + 1
end

* relative to vd = 0, as rows that input_charge.tcl fits a line through
let reference = charge[16]
let k = 0
while k < points
  let row_input = inputs[k]
  let row_charge = charge[k] - reference
  if k = 0
    echo "$&row_input $&row_charge" > charge.txt
  else
    echo "$&row_input $&row_charge" >> charge.txt
  end
  let k = k + 1
end

print side_capacitance_ff
.endc
.end
