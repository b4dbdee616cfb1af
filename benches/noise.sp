* noise: comparator preamp input-referred noise, gain, output common mode, pair headroom, input capacitance

* includes
.include ../cells/comparator.spice
.include array_load.spice

* sources
vsupply vdd 0 {vdd}
vground vss 0 0
ibias_in vdd ibias {ibias}

* Balanced inputs. The source resistors are noiseless because the array's own kT/C is budgeted apart from the preamp.
vsig_p src_p 0 dc {vcm} ac 0.5
vsig_n src_n 0 dc {vcm} ac 0.5 180
rsrc_p src_p sense_p {rsrc} noisy=0
rsrc_n src_n sense_n {rsrc} noisy=0
vsense_p sense_p inp 0
vsense_n sense_n inn 0

* The arrays sit ahead of the current sense, so cin_ff stays the comparator's own.
xload_p sense_p vss array_load
xload_n sense_n vss array_load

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

* Replica of one input device at half the tail current, biased apart from the comparator, so its saturation voltage can be read by name.
vrep_g rep_g 0 {vcm}
vrep_d rep_d 0 {vcm}
xrep rep_d rep_g rep_s vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.4 ad=5.8 as=5.8 pd=40.58 ps=40.58
irep rep_s vss {2*ibias}

* control
.control
set num_threads=1
set sqrnoise
save v(inp) v(inn) v(xdut.pre_p) v(xdut.pre_n) v(xdut.tail) i(vsense_p)

* operating point
op
let vocm = (v(xdut.pre_p) + v(xdut.pre_n)) / 2
let vds = min(v(xdut.pre_p), v(xdut.pre_n)) - v(xdut.tail)
echo "vocm_v = $&vocm"
set vocm = $&vocm
set vds = $&vds

* input pair headroom
alter vrep_d dc = $vocm
op
let vdsat = @m.xrep.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat_margin = $vds - vdsat
echo "vdsat_margin_v = $&vdsat_margin"

* gain at 1 kHz
ac lin 1 1k 1k
let gain = mag(v(xdut.pre_p) - v(xdut.pre_n)) / mag(v(inp) - v(inn))
echo "gain = $&gain"
set gain = $&gain

* input capacitance at 1 MHz
ac lin 1 1meg 1meg
let cin = imag(i(vsense_p) / v(inp)) / (2 * pi * 1e6) * 1e15
echo "cin_ff = $&cin"

* output noise
save onoise_spectrum onoise_total
noise v(xdut.pre_p, xdut.pre_n) vsig_p dec 20 1k 10g
let total = onoise_total
echo "onoise_total = $&total" > noise_result.txt
echo "gain = $gain" >> noise_result.txt
quit
.endc
.end
