* tgate_inject: sampling gate charge injection against the input

* includes
.include ../cells/tgate.spice
.include ../cells/phase_driver.spice
.include array_load.spice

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
xarray_p top_p 0 array_load
xarray_n top_n 0 array_load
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

* A copy of one side's top-plate load alone gives the capacitance that the injected charge is referred to.
vprobe_top probe_top 0 {vcm} ac 1
xarray_probe probe_top 0 array_load
cextra_probe probe_top 0 60f ; as cextra_p

* probes
.save v(top_p) v(top_n) i(vprobe_out) i(vprobe_top)

* control
.control
set num_threads=1

* results live in the const plot, so every analysis below can reach them
let period = 1 / clock_rate
let open_time = 2 * period
let hold_time = open_time + 20e-9
let tstop = hold_time + 1e-9
let levels = vector(9) * 0.1 + 0.5
let error_p = levels * 0
let error_n = levels * 0
let inject_slope_pct = 0
let ctop_ff = 0
let cside_ff = 0
let effective_ctop_ff = 0

* held value minus input on both sides, the N side at the mirrored level
let k = 0
while k < 9
  let level_p = levels[k]
  let level_n = 2 * vcm_value - level_p
  alter vinp_source dc = $&level_p
  alter vinn_source dc = $&level_n
  tran 0.05n $&tstop
  meas tran held_p find v(top_p) at=$&hold_time > /dev/null
  meas tran held_n find v(top_n) at=$&hold_time > /dev/null
  let error_p[k] = held_p - level_p
  let error_n[k] = held_n - level_n
  let k = k + 1
end

* each side's level and error, rows for the model
let k = 0
while k < 9
  let level_p = levels[k]
  let level_n = 2 * vcm_value - level_p
  let value_p = error_p[k]
  let value_n = error_n[k]
  if k = 0
    echo "$&level_p $&value_p $&level_n $&value_n" > inject_sides.txt
  else
    echo "$&level_p $&value_p $&level_n $&value_n" >> inject_sides.txt
  end
  let k = k + 1
end

* P side error at each level
let k = 0
foreach name 0p5 0p6 0p7 0p8 0p9 1p0 1p1 1p2 1p3
  let value = 1e3 * error_p[k]
  echo "inject_mv_$name = $&value"
  let k = k + 1
end

* Differential error at each differential input, and the rows that inject.tcl fits a line through.
let k = 0
foreach name m0p8 m0p6 m0p4 m0p2 0p0 p0p2 p0p4 p0p6 p0p8
  let differential_input = 2 * (levels[k] - vcm_value)
  let differential_error = error_p[k] - error_n[k]
  let value = 1e3 * differential_error
  echo "inject_diff_mv_$name = $&value"
  if k = 0
    echo "$&differential_input $&differential_error" > inject.txt
  else
    echo "$&differential_input $&differential_error" >> inject.txt
  end
  let k = k + 1
end

* two ends of the range
let inject_slope_pct = 100 * (error_p[8] - error_p[0]) / (levels[8] - levels[0])

* open gate and bare top-plate load at mid-range
ac lin 1 1e6 1e6
let ctop_ff = -imag(i(vprobe_out)) / (2 * pi * 1e6) * 1e15
let cside_ff = -imag(i(vprobe_top)) / (2 * pi * 1e6) * 1e15

* The injected charge that grows with the input counts towards the converter gain as a capacitance would.
let effective_ctop_ff = ctop_ff + inject_slope_pct / 100 * (cside_ff + ctop_ff)

print inject_slope_pct
print ctop_ff cside_ff effective_ctop_ff
.endc
.end
