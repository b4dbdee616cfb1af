* tgate_track: start of tracking, plate residue after the sampling gate closes on a step

* includes
.include ../cells/tgate.spice
.include ../cells/phase_driver.spice
.include ../cells/cdac.spice
.include ../cells/comparator.spice

* options
.option reltol=1e-5

* parameters
* The gate opens at 20 ns, the input steps at 30 ns and the gate closes at 100 ns, after
* the wells have reached the rails as they do in a conversion's hold.
.param topen=20n
.param tstep=30n
.param tclose=100n
.param ttrack=30n
.csparam track_time = {ttrack}
.csparam vdd_value = {vdd}
.csparam vcm_value = {vcm}
.csparam close_time = {tclose}
.csparam step_time = {tstep}

* sources
vsupply vdd 0 {vdd}
vground vss 0 0
ibias_in vdd ibias {ibias}
vrefp_source vrefp_pin 0 {vrefp}
vrefn_source vrefn_pin 0 {vrefn}
rrefp vrefp_pin vrefp 10
rrefn vrefn_pin vrefn 10

* Each input is its level before the step plus a step, which the control block sets per case.
vbase_p base_p 0 {vcm}
vbase_n base_n 0 {vcm}
vstep_p vinp_pin base_p pulse(0 0 {tstep} 1n 1n 1 2)
vstep_n vinn_pin base_n pulse(0 0 {tstep} 1n 1n 1 2)
rinp vinp_pin vinp {rsrc}
rinn vinn_pin vinn {rsrc}

* sample from the logic, through the bridge buffer as in the core
vsample sample_source 0 pwl(0 {vdd} {topen} {vdd} {topen+0.1n} 0 {tclose} 0 {tclose+0.1n} {vdd})
xbridge_sample sample_source vss vss vdd vdd sample sky130_fd_sc_hd__buf_2

* Clock held high, so the StrongARM sits in reset with its real input load.
vclk clk 0 {vdd}

* Switch inputs at the start state: half a on vrefp, half b on vrefn.
vga ga 0 0
vgb gb 0 {vdd}

* device under test
xphase sample clk s sb lclk vdd vss phase_driver
xgate_p vinp top_p s sb vdd vss tgate
xgate_n vinn top_n s sb vdd vss tgate
xarray_p top_p vrefp vrefn ga ga ga ga ga ga ga ga ga ga gb gb gb gb gb gb gb gb gb gb vdd vss cdac
xarray_n top_n vrefp vrefn ga ga ga ga ga ga ga ga ga ga gb gb gb gb gb gb gb gb gb gb vdd vss cdac
.nodeset v(out)=0 v(outb)={vdd}
xcomparator top_p top_n lclk ibias out outb vdd vss comparator

* loads as in the core
xbuf_out out vss vss vdd vdd out_logic sky130_fd_sc_hd__buf_2
xbuf_outb outb vss vss vdd vdd outb_logic sky130_fd_sc_hd__buf_2
cw_out out vss 5f
cw_outb outb vss 5f
cw_sample sample vss 5f
cw_s s vss 10f
cw_sb sb vss 10f
cw_lclk lclk vss 10f

* probes
.save v(sample) v(s) v(top_p) v(top_n) v(vinp) v(vinn) v(vinp_pin) v(vinn_pin)

* control
.control
set num_threads=1

* Differential levels before and after the step, in volts. From -0.7 V the P side rises
* and the N side falls to the levels 0.65 V to 1.25 V in steps of 0.1 V, so every level
* is reached once from below and once from above.
let cases = 7
let before = vector(cases) * 0 - 0.7
let after = 0.7 - vector(cases) * 0.2
let tstop = close_time + track_time + 2e-9
let vhalf = vdd_value / 2
let s_delay_ns = 0
let rows = 0

* each side's input, pin and plate every half nanosecond after sample rises
let k = 0
while k < cases
  let level_p = vcm_value + before[k] / 2
  let level_n = vcm_value - before[k] / 2
  let step_p = (after[k] - before[k]) / 2
  let step_n = -step_p
  let final_p = level_p + step_p
  let final_n = level_n + step_n
  alter vbase_p dc = $&level_p
  alter vbase_n dc = $&level_n
  alter @vstep_p[pulse] = [ 0 $&step_p $&step_time 1e-9 1e-9 1 2 ]
  alter @vstep_n[pulse] = [ 0 $&step_n $&step_time 1e-9 1e-9 1 2 ]
  tran 0.02n $&tstop 0 0.05n
  meas tran rise_time when v(sample)=$&vhalf rise=1 > /dev/null
  meas tran s_time when v(s)=$&vhalf rise=1 > /dev/null
  if k = 0
    let s_delay_ns = (s_time - rise_time) * 1e9
  end
  let j = 0
  while j <= 60
    let after_rise = j * 0.5e-9
    let when = rise_time + after_rise
    meas tran in_p find v(vinp) at=$&when > /dev/null
    meas tran pin_p find v(vinp_pin) at=$&when > /dev/null
    meas tran plate_p find v(top_p) at=$&when > /dev/null
    meas tran in_n find v(vinn) at=$&when > /dev/null
    meas tran pin_n find v(vinn_pin) at=$&when > /dev/null
    meas tran plate_n find v(top_n) at=$&when > /dev/null
    if rows = 0
      echo "$&after_rise $&final_p $&in_p $&pin_p $&plate_p $&final_n $&in_n $&pin_n $&plate_n" > track.txt
    else
      echo "$&after_rise $&final_p $&in_p $&pin_p $&plate_p $&final_n $&in_n $&pin_n $&plate_n" >> track.txt
    end
    let rows = rows + 1
    let j = j + 1
  end
  destroy all
  let k = k + 1
end

echo "s_delay_ns = $&s_delay_ns"
.endc
.end
