* cdac_weights: half weights, attenuation and top-plate capacitance of both array sides

* includes
.include ../cells/cdac.spice
.include ../cells/tgate.spice
.include ../cells/comparator.spice

* options
.option reltol=1e-6

* parameters
.csparam vdd_value = {vdd}

* sources
vsupply vdd 0 {vdd}
vground vss 0 0
ibias_in vdd ibias {ibias}
* Each side has references of its own, so that the array can be moved differentially,
* as a conversion moves it. A common-mode drive would see the input pair's gate
* capacitance bootstrapped by its source and miss about 0.4 % of the attenuation.
vrefp_p_source vrefp_p_pin 0 {vrefp} ac 0 0
vrefn_p_source vrefn_p_pin 0 {vrefn} ac 0 0
vrefp_n_source vrefp_n_pin 0 {vrefp} ac 0 180
vrefn_n_source vrefn_n_pin 0 {vrefn} ac 0 180
rrefp_p vrefp_p_pin vrefp_p 10
rrefn_p vrefn_p_pin vrefn_p 10
rrefp_n vrefp_n_pin vrefp_n 10
rrefn_n vrefn_n_pin vrefn_n 10

* Each plate floats as in a conversion. 100 MOhm to vcm only sets its operating point,
* and at the 100 kHz of the measurement it is 350 times the plate's own impedance and in
* quadrature with it.
vplate_p bias_p 0 {vcm} ac 0 0
vplate_n bias_n 0 {vcm} ac 0 180
rplate_p bias_p top_p 100meg
rplate_n bias_n top_n 100meg

* open sampling gates with the source behind them
vinp_source vinp_pin 0 {vcm}
vinn_source vinn_pin 0 {vcm}
rinp vinp_pin vinp {rsrc}
rinn vinn_pin vinn {rsrc}
vgate_s s 0 0
vgate_sb sb 0 {vdd}

* Switch inputs at the start of a conversion: half a on vrefp, half b on vrefn. The
* control block moves one channel at a time on both sides (channel 8 is C_8m, 9 is C_r).
vga0 ga0 0 0
vga1 ga1 0 0
vga2 ga2 0 0
vga3 ga3 0 0
vga4 ga4 0 0
vga5 ga5 0 0
vga6 ga6 0 0
vga7 ga7 0 0
vga8 ga8 0 0
vga9 ga9 0 0
vgb0 gb0 0 {vdd}
vgb1 gb1 0 {vdd}
vgb2 gb2 0 {vdd}
vgb3 gb3 0 {vdd}
vgb4 gb4 0 {vdd}
vgb5 gb5 0 {vdd}
vgb6 gb6 0 {vdd}
vgb7 gb7 0 {vdd}
vgb8 gb8 0 {vdd}
vgb9 gb9 0 {vdd}

* Latch clock held high, so the StrongARM sits in reset as between decisions.
vclk clk_src 0 {vdd}
rclk clk_src clk_in 50
xclk1 clk_in vss vss vdd vdd clk_mid sky130_fd_sc_hd__inv_2
xclk2 clk_mid vss vss vdd vdd lclk sky130_fd_sc_hd__inv_2

* device under test
xarray_p top_p vrefp_p vrefn_p ga0 ga1 ga2 ga3 ga4 ga5 ga6 ga7 ga8 ga9
+ gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 vdd vss cdac
xarray_n top_n vrefp_n vrefn_n ga0 ga1 ga2 ga3 ga4 ga5 ga6 ga7 ga8 ga9
+ gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 vdd vss cdac
xgate_p vinp top_p s sb vdd vss tgate
xgate_n vinn top_n s sb vdd vss tgate
.nodeset v(out)=0 v(outb)={vdd}
xcomparator top_p top_n lclk ibias out outb vdd vss comparator

* comparator loads
xbuf_out out vss vss vdd vdd out_logic sky130_fd_sc_hd__buf_2
xbuf_outb outb vss vss vdd vdd outb_logic sky130_fd_sc_hd__buf_2
cw_top_p top_p vss 10f $ wire-load estimate, the plate's route to its gate and the comparator, as in necsar_core
cw_top_n top_n vss 10f $ wire-load estimate, the plate's route to its gate and the comparator, as in necsar_core
cw_out out vss 5f $ wire-load estimate, comparator to the logic bridge
cw_outb outb vss 5f $ wire-load estimate, comparator to the logic bridge

* probes
.save v(top_p) v(top_n) v(vrefp_p) v(vrefn_p) v(vrefp_n) v(vrefn_n) i(vplate_p) i(vplate_n)

* control
.control
set num_threads=1
set frequency = 1e5

* results live in the const plot, so every analysis below can reach them
let on_vrefp_p = 0
let on_vrefp_n = 0
let on_vrefn_p = 0
let on_vrefn_n = 0
let weight_a_p = vector(10) * 0
let weight_a_n = vector(10) * 0
let weight_b_p = vector(10) * 0
let weight_b_n = vector(10) * 0
let attenuation_p = 0
let attenuation_n = 0
let ctop_p_ff = 0
let ctop_n_ff = 0
let shifted = 0

* Share of each plate's capacitance on vrefp, then on vrefn, at the start state
alter @vrefp_p_source[acmag] = 1
alter @vrefp_n_source[acmag] = 1
op
ac lin 1 $frequency $frequency
let on_vrefp_p = mag(v(top_p) / v(vrefp_p))
let on_vrefp_n = mag(v(top_n) / v(vrefp_n))
alter @vrefp_p_source[acmag] = 0
alter @vrefp_n_source[acmag] = 0
alter @vrefn_p_source[acmag] = 1
alter @vrefn_n_source[acmag] = 1
ac lin 1 $frequency $frequency
let on_vrefn_p = mag(v(top_p) / v(vrefn_p))
let on_vrefn_n = mag(v(top_n) / v(vrefn_n))
alter @vrefn_p_source[acmag] = 0
alter @vrefn_n_source[acmag] = 0
let attenuation_p = on_vrefp_p + on_vrefn_p
let attenuation_n = on_vrefp_n + on_vrefn_n

* Each half a leaves vrefp and each half b joins it, one channel at a time
alter @vrefp_p_source[acmag] = 1
alter @vrefp_n_source[acmag] = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
  alter vga$bit dc = $&vdd_value
  op
  ac lin 1 $frequency $frequency
  let shifted = mag(v(top_p) / v(vrefp_p))
  let weight_a_p[$bit] = on_vrefp_p - shifted
  let shifted = mag(v(top_n) / v(vrefp_n))
  let weight_a_n[$bit] = on_vrefp_n - shifted
  alter vga$bit dc = 0
  alter vgb$bit dc = 0
  op
  ac lin 1 $frequency $frequency
  let shifted = mag(v(top_p) / v(vrefp_p))
  let weight_b_p[$bit] = shifted - on_vrefp_p
  let shifted = mag(v(top_n) / v(vrefp_n))
  let weight_b_n[$bit] = shifted - on_vrefp_n
  alter vgb$bit dc = $&vdd_value
end
alter @vrefp_p_source[acmag] = 0
alter @vrefp_n_source[acmag] = 0

* Plate capacitance, driven through the 100 MOhm from its bias source, from the
* imaginary part of the impedance, which the resistor does not reach
alter @vplate_p[acmag] = 1
alter @vplate_n[acmag] = 1
op
ac lin 1 $frequency $frequency
let ctop_p_ff = 1e15 / (2 * pi * $frequency * abs(imag(1 / i(vplate_p))))
let ctop_n_ff = 1e15 / (2 * pi * $frequency * abs(imag(1 / i(vplate_n))))

* Rows for the model, as fractions of vrefp - vrefn on the plate
echo "attenuation_p $&attenuation_p" > weights.txt
echo "attenuation_n $&attenuation_n" >> weights.txt
echo "ctop_p_ff $&ctop_p_ff" >> weights.txt
echo "ctop_n_ff $&ctop_n_ff" >> weights.txt
foreach bit 0 1 2 3 4 5 6 7 8 9
  let value = weight_a_p[$bit]
  echo "w_pa $bit $&value" >> weights.txt
  let value = weight_b_p[$bit]
  echo "w_pb $bit $&value" >> weights.txt
  let value = weight_a_n[$bit]
  echo "w_na $bit $&value" >> weights.txt
  let value = weight_b_n[$bit]
  echo "w_nb $bit $&value" >> weights.txt
end

let msb_p_lsb = 1024 * (weight_a_p[8] + weight_a_p[9])
let lsb_p_lsb = 1024 * weight_a_p[0]
print attenuation_p attenuation_n ctop_p_ff ctop_n_ff msb_p_lsb lsb_p_lsb
.endc
.end
