* cdac_array: half weights and plate wiring of one array side alone

* includes
.include ../cells/cdac.spice

* options
.option reltol=1e-6

* parameters
.csparam vdd_value = {vdd}

* sources
vsupply vdd 0 {vdd}
vground vss 0 0
vrefp_source vrefp_pin 0 {vrefp} ac 0
vrefn_source vrefn_pin 0 {vrefn} ac 0
rrefp vrefp_pin vrefp 10
rrefn vrefn_pin vrefn 10

* The plate floats as in a conversion. 100 MOhm to vcm only sets its operating point,
* and at 100 kHz it is 350 times the plate's own impedance and in quadrature with it.
vplate bias 0 {vcm}
rplate bias top 100meg

* switch inputs at the start of a conversion: half a on vrefp, half b on vrefn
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

* device under test
xdut top vrefp vrefn ga0 ga1 ga2 ga3 ga4 ga5 ga6 ga7 ga8 ga9
+ gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 vdd vss cdac

* probes
.save v(top) v(vrefp) v(vrefn)

* control
.control
set num_threads=1
set frequency = 1e5

* Unit counts of the halves by channel, channel 8 is C_8m and 9 is C_r. They are the
* design's binary weights, typed here rather than read from cells/cdac.tcl, so that a
* slip in that table shows as a weight error.
let units = vector(10)
let units[0] = 1
let units[1] = 2
let units[2] = 4
let units[3] = 8
let units[4] = 16
let units[5] = 32
let units[6] = 64
let units[7] = 128
let units[8] = 240
let units[9] = 16

* results live in the const plot, so every analysis below can reach them
let on_vrefp = 0
let on_vrefn = 0
let attenuation = 0
let wiring_pct = 0
let weight_a = vector(10) * 0
let weight_b = vector(10) * 0
let shifted = 0

* share of the plate's capacitance on vrefp, then on vrefn
alter @vrefp_source[acmag] = 1
op
ac lin 1 $frequency $frequency
let on_vrefp = mag(v(top) / v(vrefp))
alter @vrefp_source[acmag] = 0
alter @vrefn_source[acmag] = 1
ac lin 1 $frequency $frequency
let on_vrefn = mag(v(top) / v(vrefn))
alter @vrefn_source[acmag] = 0
let attenuation = on_vrefp + on_vrefn
let wiring_pct = 100 * (1 - attenuation)

* each half a leaves vrefp and each half b joins it, one channel at a time
alter @vrefp_source[acmag] = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
  alter vga$bit dc = $&vdd_value
  op
  ac lin 1 $frequency $frequency
  let shifted = mag(v(top) / v(vrefp))
  let weight_a[$bit] = on_vrefp - shifted
  alter vga$bit dc = 0
  alter vgb$bit dc = 0
  op
  ac lin 1 $frequency $frequency
  let shifted = mag(v(top) / v(vrefp))
  let weight_b[$bit] = shifted - on_vrefp
  alter vgb$bit dc = $&vdd_value
end

* Each half against its unit count, in units of the side's 1024, so 1 is one LSB
* of the converter. The worst half of either kind is the figure.
let error_a = 1024 * weight_a / attenuation - units
let error_b = 1024 * weight_b / attenuation - units
let weight_error_lsb = vecmax(abs(error_a))
if vecmax(abs(error_b)) > weight_error_lsb
  let weight_error_lsb = vecmax(abs(error_b))
end
let half_mismatch_lsb = vecmax(abs(error_a - error_b))

echo "# channel error_a error_b in LSB" > weights.txt
foreach bit 0 1 2 3 4 5 6 7 8 9
  let value_a = error_a[$bit]
  let value_b = error_b[$bit]
  echo "$bit $&value_a $&value_b" >> weights.txt
end

print attenuation wiring_pct weight_error_lsb half_mismatch_lsb
.endc
.end
