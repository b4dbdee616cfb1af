* cdac_settle: MSB half settling on the top plate after sampling

* includes
.include ../cells/tgate.spice
.include ../cells/cdac.spice
.include ../cells/dac_driver.spice
.include ../cells/phase_driver.spice

* options
.option reltol=1e-4

* sources
vsupply vdd 0 {vdd}
vrefp_source vrefp_pin 0 {vrefp}
vrefn_source vrefn_pin 0 {vrefn}
rrefp vrefp_pin vrefp 10
rrefn vrefn_pin vrefn 10
vinp_source vinp_pin 0 {vcm}
vinn_source vinn_pin 0 {vcm}
rinp vinp_pin vinp {rsrc}
rinn vinn_pin vinn {rsrc}

* The gates close for two cycles, open at 2T, and the MSB trial runs from 3T to 4T.
vclock clk_source 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
rclock clk_source clk 50
vsample sample_source 0 pwl(0 {vdd} {2/fclk} {vdd} {2/fclk+1n} 0)
rsample sample_source sample_in 50
vmsb dn8_source 0 pwl(0 0 {3/fclk} 0 {3/fclk+1n} {vdd} {4/fclk} {vdd} {4/fclk+1n} 0)
rmsb dn8_source dn8_in 50
vidle idle_source 0 0
ridle idle_source idle_in 50

* logic bridge
xbridge_sample sample_in 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbridge_dn8 dn8_in 0 0 vdd vdd dn8 sky130_fd_sc_hd__buf_2
xbridge_dn7 idle_in 0 0 vdd vdd dn7 sky130_fd_sc_hd__buf_2
xbridge_dn6 idle_in 0 0 vdd vdd dn6 sky130_fd_sc_hd__buf_2
xbridge_dn5 idle_in 0 0 vdd vdd dn5 sky130_fd_sc_hd__buf_2
xbridge_dn4 idle_in 0 0 vdd vdd dn4 sky130_fd_sc_hd__buf_2
xbridge_dn3 idle_in 0 0 vdd vdd dn3 sky130_fd_sc_hd__buf_2
xbridge_dn2 idle_in 0 0 vdd vdd dn2 sky130_fd_sc_hd__buf_2
xbridge_dn1 idle_in 0 0 vdd vdd dn1 sky130_fd_sc_hd__buf_2
xbridge_dn0 idle_in 0 0 vdd vdd dn0 sky130_fd_sc_hd__buf_2
xbridge_up8 idle_in 0 0 vdd vdd up8 sky130_fd_sc_hd__buf_2
xbridge_up7 idle_in 0 0 vdd vdd up7 sky130_fd_sc_hd__buf_2
xbridge_up6 idle_in 0 0 vdd vdd up6 sky130_fd_sc_hd__buf_2
xbridge_up5 idle_in 0 0 vdd vdd up5 sky130_fd_sc_hd__buf_2
xbridge_up4 idle_in 0 0 vdd vdd up4 sky130_fd_sc_hd__buf_2
xbridge_up3 idle_in 0 0 vdd vdd up3 sky130_fd_sc_hd__buf_2
xbridge_up2 idle_in 0 0 vdd vdd up2 sky130_fd_sc_hd__buf_2
xbridge_up1 idle_in 0 0 vdd vdd up1 sky130_fd_sc_hd__buf_2
xbridge_up0 idle_in 0 0 vdd vdd up0 sky130_fd_sc_hd__buf_2

* device under test
xdriver dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 up0 up1 up2 up3 up4 up5 up6 up7 up8
+ pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8
+ na0 na1 na2 na3 na4 na5 na6 na7 na8 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 vdd 0 dac_driver
xarray_p top_p vrefp vrefn pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 vdd 0 cdac
xarray_n top_n vrefp vrefn na0 na1 na2 na3 na4 na5 na6 na7 na8 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 vdd 0 cdac

* sampling front end
xphase sample clk s sb lclk vdd 0 phase_driver
xgate_p vinp top_p s sb vdd 0 tgate
xgate_n vinn top_n s sb vdd 0 tgate

* next-stage loads
* The comparator is not in this bench. Its input stands in as 40 fF a side and its clock input as two inv_4 gates.
ccomparator_p top_p 0 40f
ccomparator_n top_n 0 40f
xlatch_clock_1 lclk 0 0 vdd vdd lclk_load_1 sky130_fd_sc_hd__inv_4
xlatch_clock_2 lclk 0 0 vdd vdd lclk_load_2 sky130_fd_sc_hd__inv_4

* wire-load estimates between blocks, as in the core
cwire_sample sample 0 5f
cwire_s s 0 10f
cwire_sb sb 0 10f
cwire_lclk lclk 0 10f
cwire_dn8 dn8 0 3f
cwire_pa8 pa8 0 5f
cwire_pb8 pb8 0 5f
cwire_na8 na8 0 5f
cwire_nb8 nb8 0 5f

* parameters for the control block
.csparam clock_rate = {fclk}
.csparam vdd_value = {vdd}

* probes
.save v(top_p) v(top_n) v(dn8) v(pa8) v(nb8) v(s) v(sb)

* control
.control
set num_threads=1

* 0.1 LSB differential, split evenly over the two top plates
let tolerance = 0.1 * 1.5625e-3 / 2
let period = 1 / clock_rate
let tstop = 4 * period + 20e-9
let half_supply = vdd_value / 2
let before_time = 3 * period - 1e-9
let final_time = 4 * period - 1e-9
tran 0.1n $&tstop

* helper measures print nothing, only the figures below do
meas tran msb_edge when v(dn8)=$&half_supply rise=1 > /dev/null
meas tran top_before find v(top_p) at=$&before_time > /dev/null
meas tran top_final find v(top_p) at=$&final_time > /dev/null
meas tran top_n_final find v(top_n) at=$&final_time > /dev/null

* both plates, since P falls through the nfet switch and N rises through the weaker pfet
* The error is cut off at the final sample so that the return edge at 4T does not count.
let window = time lt final_time
let settle_error = abs(v(top_p) - top_final) * window
let settle_error_n = abs(v(top_n) - top_n_final) * window
meas tran settled when settle_error=$&tolerance cross=last > /dev/null
meas tran settled_n when settle_error_n=$&tolerance cross=last > /dev/null
if settled_n > settled
  let settled = settled_n
end
let settle_ns = (settled - msb_edge) * 1e9
let step_mv = abs(top_final - top_before) * 1e3

* true and complement edges of the dn8 channel, both directions
meas tran true_rise when v(pa8)=$&half_supply rise=1 > /dev/null
meas tran complement_fall when v(nb8)=$&half_supply fall=1 > /dev/null
meas tran true_fall when v(pa8)=$&half_supply fall=1 > /dev/null
meas tran complement_rise when v(nb8)=$&half_supply rise=1 > /dev/null
let skew_rise = abs(true_rise - complement_fall)
let skew_fall = abs(true_fall - complement_rise)
let skew_ps = skew_rise * 1e12
if skew_fall > skew_rise
  let skew_ps = skew_fall * 1e12
end

* sampling phases at the opening edge
meas tran phase_fall when v(s)=$&half_supply fall=1 > /dev/null
meas tran phase_complement_rise when v(sb)=$&half_supply rise=1 > /dev/null
let phase_skew_ps = abs(phase_fall - phase_complement_rise) * 1e12

print settle_ns step_mv skew_ps phase_skew_ps
.endc
.end
