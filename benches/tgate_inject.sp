* tgate_inject: sampling gate charge injection against the input

* includes
.include ../cells/tgate.spice
.include ../cells/phase_driver.spice

* options
.option reltol=1e-5 chgtol=1e-17

* parameters
.param tclk={1/fclk}
.param topen={2/fclk}
.csparam vcm_value = {vcm}
.csparam clock_rate = {fclk}

* sources
vsupply vdd 0 {vdd}
vinp_source vinp_pin 0 {vcm}
vinn_source vinn_pin 0 {vcm}
rinp vinp_pin vinp {rsrc}
rinn vinn_pin vinn {rsrc}

* The gates hold for the first 97 ns, track for 70 ns and open at 2T, on a falling clock edge as in the converter.
vclock clk_source 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
rclock clk_source clk 50
vsample sample_source 0 pwl(0 0 {topen-70n} 0 {topen-69n} {vdd} {topen} {vdd} {topen+1n} 0)
rsample sample_source sample_in 50

* logic bridge
xbridge_sample sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2

* device under test
xphase sample clk s sb lclk vdd 0 phase_driver
xgate_p vinp top_p s sb vdd 0 tgate
xgate_n vinn top_n s sb vdd 0 tgate

* top-plate loads
* Each side holds its array as one capacitor and 60 fF for the comparator input and the top wiring.
xarray_p top_p 0 sky130_fd_pr__cap_mim_m3_1 w=52.6 l=52.6 ; array capacitance of one side, 5.6 pF
xarray_n top_n 0 sky130_fd_pr__cap_mim_m3_1 w=52.6 l=52.6 ; array capacitance of one side, 5.6 pF
cextra_p top_p 0 60f ; comparator input and top wiring
cextra_n top_n 0 60f ; comparator input and top wiring

* phase loads, as in the core
clatch_clock lclk 0 30f ; latch clock input
cwire_sample sample 0 5f
cwire_s s 0 10f
cwire_sb sb 0 10f

* A third gate, held open by fixed phases, gives the capacitance the gate adds to the top plate.
vprobe_s probe_s 0 0
vprobe_sb probe_sb 0 {vdd}
vprobe_in probe_in 0 {vcm}
vprobe_out probe_out 0 {vcm} ac 1
xgate_probe probe_in probe_out probe_s probe_sb vdd 0 tgate

* probes
.save v(vinp) v(top_p) v(vinn) v(top_n) v(s) v(sb) i(vprobe_out)

* control
.control
set num_threads=1

* results live in the const plot, so every analysis below can reach them
let period = 1 / clock_rate
let open_time = 2 * period
let hold_time = open_time + 20e-9
let tstop = hold_time + 1e-9
let levels = vector(3) * 0.4 - 0.4 + vcm_value
let error_p = levels * 0
let inject_slope_pct = 0
let inject_mv_0p9 = 0
let ctop_ff = 0
let effective_ctop_ff = 0

* held value minus input, the N side at the mirrored input as the P gate's load partner
let k = 0
while k < 3
  let level_p = levels[k]
  let level_n = 2 * vcm_value - level_p
  alter vinp_source dc = $&level_p
  alter vinn_source dc = $&level_n
  tran 0.05n $&tstop
  meas tran held_p find v(top_p) at=$&hold_time > /dev/null
  let error_p[k] = held_p - level_p
  let k = k + 1
end

* two ends of the range
let inject_slope_pct = 100 * (error_p[2] - error_p[0]) / (levels[2] - levels[0])
let inject_mv_0p9 = 1e3 * error_p[1]

* open gate, capacitance on the top plate at mid-range
ac lin 1 1e6 1e6
let ctop_ff = -imag(i(vprobe_out)) / (2 * pi * 1e6) * 1e15

* The injected charge that grows with the input counts towards the converter gain as a capacitance would.
* It is referred to the 5.63 pF that one side holds here, with the gate's own capacitance.
let effective_ctop_ff = ctop_ff + inject_slope_pct / 100 * (5.63e3 + ctop_ff)

print inject_slope_pct inject_mv_0p9
print ctop_ff effective_ctop_ff
print error_p
.endc
.end
