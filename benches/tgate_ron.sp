* tgate_ron: sampling gate on-resistance over the input range

* includes
.include ../cells/tgate.spice

* sources
vsupply vdd 0 {vdd}
vs s_source 0 {vdd}
vsb sb_source 0 0
rs s_source s 50
rsb sb_source sb 50
vin in 0 {vcm}
vout out 0 {vcm} ac 1

* device under test
xdut in out s sb vdd 0 tgate

* parameters for the control block
.csparam vcm_value = {vcm}
.csparam vdd_value = {vdd}
.csparam clock_rate = {fclk}

* control
.control
set num_threads=1

* results live in the const plot, so every analysis below can reach them
let hold_time = 10 / clock_rate
let ron_max_ohm = 0
let ron_0p5_ohm = 0
let ron_0p7_ohm = 0
let ron_0p9_ohm = 0
let ron_1p1_ohm = 0
let ron_1p3_ohm = 0
let ctop_ff = 0
let leak_low = 0
let leak_high = 0
let leak_max = 0
let hold_droop_lsb = 0
let low = vcm_value - 0.4
let high = vcm_value + 0.4

* on-resistance, 1 mV across the closed gate
* The sweep steps 25 mV because the peak falls between the 0.2 V levels, near 0.95 V at ss_cold.
let vtest = 1e-3
let levels = vector(33) * 0.025 - 0.4 + vcm_value
let ron = levels * 0
let k = 0
while k < 33
  let level = levels[k]
  let outlevel = level - vtest
  alter vin dc = $&level
  alter vout dc = $&outlevel
  op
  let ron[k] = vtest / i(vout)
  let k = k + 1
end
let ron_max_ohm = vecmax(ron)

* level and on-resistance rows for the model
let k = 0
while k < 33
  let level = levels[k]
  let value = ron[k]
  if k = 0
    echo "$&level $&value" > ron.txt
  else
    echo "$&level $&value" >> ron.txt
  end
  let k = k + 1
end

let ron_0p5_ohm = ron[0]
let ron_0p7_ohm = ron[8]
let ron_0p9_ohm = ron[16]
let ron_1p1_ohm = ron[24]
let ron_1p3_ohm = ron[32]

* open gate, capacitance on out at mid-range
alter vs dc = 0
alter vsb dc = $&vdd_value
alter vin dc = $&vcm_value
alter vout dc = $&vcm_value
ac lin 1 1e6 1e6
let ctop_ff = -imag(i(vout)) / (2 * pi * 1e6) * 1e15

* open gate, leakage with the full range across it
* The droop is referred to one side's 2.71 pF array over the ten trials of a frame.
alter vin dc = $&high
alter vout dc = $&low
op
let leak_low = abs(i(vout))
alter vin dc = $&low
alter vout dc = $&high
op
let leak_high = abs(i(vout))
let leak_max = leak_low
if leak_high > leak_low
  let leak_max = leak_high
end
let hold_droop_lsb = leak_max * hold_time / 2.71e-12 / 1.5625e-3

print ron_max_ohm ron_0p9_ohm
print ron_0p5_ohm ron_0p7_ohm ron_1p1_ohm ron_1p3_ohm
print ctop_ff hold_droop_lsb
.endc
.end
