* preamp_pole: the preamp's own pole with its array load and the StrongARM in reset

* includes
.include ../cells/comparator.spice
.include array_load.spice

* sources
vsupply vdd 0 {vdd}
vground vss 0 0
ibias_in vdd ibias {ibias}

* balanced inputs through the source resistors, with the arrays ahead of the inputs
vsig_p src_p 0 dc {vcm} ac 0.5
vsig_n src_n 0 dc {vcm} ac 0.5 180
rsrc_p src_p inp {rsrc}
rsrc_n src_n inn {rsrc}
xload_p inp vss array_load
xload_n inn vss array_load

* Latch clock held high, so the StrongARM sits in reset with its real gate load.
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

* control
.control
set num_threads=1
save v(inp) v(inn) v(xdut.pre_p) v(xdut.pre_n)

* The gain is taken from the preamp's own input, so the source and array pole stays out.
op
ac dec 40 1k 10g
let gain = mag(v(xdut.pre_p) - v(xdut.pre_n)) / mag(v(inp) - v(inn))
let dc_gain = gain[0]
let corner_level = dc_gain / sqrt(2)
let corner_hz = -1
meas ac corner_hz when gain=$&corner_level fall=1 > /dev/null
if corner_hz <= 0
  echo "error: the preamp's gain never fell by 3 dB"
end
let preamp_gain = dc_gain
let preamp_tau_ns = 1e9 / (2 * pi * corner_hz)
print preamp_gain preamp_tau_ns
.endc
.end
