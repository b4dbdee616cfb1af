fullscale: four conversions at and past the ends of the input range

* includes
.include ../cells/necsar.spice
.include adc_fixture.spice

* parameters
.param tclk={1/fclk}
.param tedge=1n
.param vd0=-0.80 vd1=-0.78 vd2=0.78 vd3=0.80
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

* differential input around vcm through the source impedance
vinp vinp_src 0 pwl(0 {vcm+vd0/2}
+ {tchange} {vcm+vd0/2} {tchange+tedge} {vcm+vd1/2}
+ {tchange+tframe} {vcm+vd1/2} {tchange+tframe+tedge} {vcm+vd2/2}
+ {tchange+2*tframe} {vcm+vd2/2} {tchange+2*tframe+tedge} {vcm+vd3/2})
vinn vinn_src 0 pwl(0 {vcm-vd0/2}
+ {tchange} {vcm-vd0/2} {tchange+tedge} {vcm-vd1/2}
+ {tchange+tframe} {vcm-vd1/2} {tchange+tframe+tedge} {vcm-vd2/2}
+ {tchange+2*tframe} {vcm-vd2/2} {tchange+2*tframe+tedge} {vcm-vd3/2})

* digital pins: one start level, normal mode, no forced code
vstart start_src 0 pwl(0 0 {2*tclk} 0 {2*tclk+tedge} {vdd})
vtest test_src 0 0
vredundant redundant_src 0 0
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

* control
.control
set num_threads=1
let tclk = tclk_c
let vhalf = vdd_c/2
let tstop = 51.5*tclk
tran 1n $&tstop

let inputs = vector(4)
let inputs[0] = vd0_c
let inputs[1] = vd1_c
let inputs[2] = vd2_c
let inputs[3] = vd3_c
echo "# vin_v code" > codes.txt
let frame = 0
while frame < 4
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
  echo "code_$&frame = $&code"
  let frame = frame + 1
end
.endc
.end
