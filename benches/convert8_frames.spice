* convert8_frames: the eight conversions of convert8 and convert8_redundant
* The deck that includes this sets redundant_level, the redundant pin's level, and
* the eight differential inputs vd0 to vd7 in volts.

* options
* KLU, a 5 ns step limit and device bypass cut the CPU time of the
* whole-converter transient. Bypass at the default reltol of 1e-3 moves the top
* plates by about 40 uV, so reltol is 5e-5 and the control block raises trtol to
* keep the truncation budget (trtol times reltol) at 7e-4, against 1e-3 before.
.option klu bypass=1 reltol=5e-5

* parameters
.param tclk={1/fclk}
.param tedge=1n
* Frame i starts at the rising edge 2.5 tclk + 12 i tclk; its input is set
* from edge 3 of the frame before, once that frame has stopped sampling.
.param tchange={5.5*tclk}
.param tframe={12*tclk}
.csparam tclk_c={tclk}
.csparam vdd_c={vdd}
.csparam vd0_c={vd0}
.csparam vd1_c={vd1}
.csparam vd2_c={vd2}
.csparam vd3_c={vd3}
.csparam vd4_c={vd4}
.csparam vd5_c={vd5}
.csparam vd6_c={vd6}
.csparam vd7_c={vd7}

* differential input around vcm through the source impedance
vinp vinp_src 0 pwl(0 {vcm+vd0/2}
+ {tchange} {vcm+vd0/2} {tchange+tedge} {vcm+vd1/2}
+ {tchange+tframe} {vcm+vd1/2} {tchange+tframe+tedge} {vcm+vd2/2}
+ {tchange+2*tframe} {vcm+vd2/2} {tchange+2*tframe+tedge} {vcm+vd3/2}
+ {tchange+3*tframe} {vcm+vd3/2} {tchange+3*tframe+tedge} {vcm+vd4/2}
+ {tchange+4*tframe} {vcm+vd4/2} {tchange+4*tframe+tedge} {vcm+vd5/2}
+ {tchange+5*tframe} {vcm+vd5/2} {tchange+5*tframe+tedge} {vcm+vd6/2}
+ {tchange+6*tframe} {vcm+vd6/2} {tchange+6*tframe+tedge} {vcm+vd7/2})
vinn vinn_src 0 pwl(0 {vcm-vd0/2}
+ {tchange} {vcm-vd0/2} {tchange+tedge} {vcm-vd1/2}
+ {tchange+tframe} {vcm-vd1/2} {tchange+tframe+tedge} {vcm-vd2/2}
+ {tchange+2*tframe} {vcm-vd2/2} {tchange+2*tframe+tedge} {vcm-vd3/2}
+ {tchange+3*tframe} {vcm-vd3/2} {tchange+3*tframe+tedge} {vcm-vd4/2}
+ {tchange+4*tframe} {vcm-vd4/2} {tchange+4*tframe+tedge} {vcm-vd5/2}
+ {tchange+5*tframe} {vcm-vd5/2} {tchange+5*tframe+tedge} {vcm-vd6/2}
+ {tchange+6*tframe} {vcm-vd6/2} {tchange+6*tframe+tedge} {vcm-vd7/2})

* digital pins: one start level, no test mode, no forced code
vstart start_src 0 pwl(0 0 {2*tclk} 0 {2*tclk+tedge} {vdd})
vtest test_src 0 0
vredundant redundant_src 0 {redundant_level}
vfc0 fc0_src 0 0
vfc1 fc1_src 0 0
vfc2 fc2_src 0 0
vfc3 fc3_src 0 0
vfc4 fc4_src 0 0
vfc5 fc5_src 0 0
vfc6 fc6_src 0 0
vfc7 fc7_src 0 0
vfc8 fc8_src 0 0
vfc9 fc9_src 0 0

* probes
.save v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(code7) v(code8) v(code9)
+ i(vvdd) i(vvrefp) i(vvrefn)

* control
.control
set num_threads=1
* XSPICE lowers trtol to 1 in any deck with A devices unless xtrtol is set
set xtrtol=14
let tclk = tclk_c
let vhalf = vdd_c/2
let tstop = 99.5*tclk
tran 1n $&tstop 0 5n

let inputs = vector(8)
let inputs[0] = vd0_c
let inputs[1] = vd1_c
let inputs[2] = vd2_c
let inputs[3] = vd3_c
let inputs[4] = vd4_c
let inputs[5] = vd5_c
let inputs[6] = vd6_c
let inputs[7] = vd7_c
echo "# vin_v code" > codes.txt
let frame = 0
while frame < 8
  let strobe = frame + 1
  meas tran tdone when v(done)=$&vhalf rise=$&strobe
  let tread = tdone + tclk/2
  let code = 0
  let bit = 9
  while bit >= 0
    meas tran level find v(code$&bit) at=$&tread
    if level > vhalf
      let code = code + 2^bit
    end
    let bit = bit - 1
  end
  let vin = inputs[frame]
  echo "$&vin $&code" >> codes.txt
  let frame = frame + 1
end

* converting from frame 0 edge 0 to frame 7 edge 12
let tfrom = 2.5*tclk
let tto = 98.5*tclk
meas tran ivdd avg i(vvdd) from=$&tfrom to=$&tto
meas tran ivrefp avg i(vvrefp) from=$&tfrom to=$&tto
meas tran ivrefn avg i(vvrefn) from=$&tfrom to=$&tto
let supply = (abs(ivdd) + abs(ivrefp) + abs(ivrefn))*1e6
echo "supply_ua = $&supply"
.endc
