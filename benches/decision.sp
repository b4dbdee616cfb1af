* decision: comparator decision time at 1 mV overdrive after a large opposite decision

* includes
.include ../cells/comparator.spice
.include array_load.spice

* sources
vsupply vdd 0 {vdd}
vaux vdd_aux 0 {vdd}
vground vss 0 0
ibias_in vdd ibias {ibias}

* -50 mV for the first decision, +1 mV for the second
vsig_p src_p 0 pwl(0 {vcm-25m} 90n {vcm-25m} 91n {vcm+0.5m})
vsig_n src_n 0 pwl(0 {vcm+25m} 90n {vcm+25m} 91n {vcm-0.5m})
rsrc_p src_p inp {rsrc}
rsrc_n src_n inn {rsrc}
xload_p inp vss array_load
xload_n inn vss array_load

* latch clock, high (reset) for the first half cycle
vclk clk_src 0 pulse({vdd} 0 {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
rclk clk_src clk_in 50
xclk1 clk_in vss vss vdd_aux vdd_aux clk_mid sky130_fd_sc_hd__inv_2
xclk2 clk_mid vss vss vdd_aux vdd_aux lclk sky130_fd_sc_hd__inv_2

* device under test
.nodeset v(out)={vdd} v(outb)=0
xdut inp inn lclk ibias out outb vdd vss comparator

* logic bridge loads
xbuf_out out vss vss vdd_aux vdd_aux out_logic sky130_fd_sc_hd__buf_2
xbuf_outb outb vss vss vdd_aux vdd_aux outb_logic sky130_fd_sc_hd__buf_2
cw_out out vss 5f $ wire-load estimate, comparator to the logic bridge
cw_outb outb vss 5f $ wire-load estimate, comparator to the logic bridge

* Replica of a StrongARM input device, biased apart from the comparator, so its threshold can be read at the latch's gate voltage.
vrep_g rep_g 0 0.9
vrep_d rep_d 0 0
xrep rep_d rep_g vdd_aux vdd_aux sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* corner clock frequency, read back by the control block
vfclk fclk_probe 0 {fclk}

* control
.control
set num_threads=1
save v(lclk) v(out) v(outb) v(xdut.pre_p) v(xdut.pre_n) i(vsupply) v(vdd) v(fclk_probe)

* timing from the corner
op
let vhalf = v(vdd) / 2
let period = 1 / v(fclk_probe)
let tstop = 2 * period + 2n
let tcheck = 1.5 * period - 1n
let tsettle = 2 * period + 1n
let tstart = period
let tend = 2 * period
set vhalf = $&vhalf
set tstop = $&tstop
set tcheck = $&tcheck
set tsettle = $&tsettle
set tstart = $&tstart
set tend = $&tend

* two decisions
tran 20p $tstop
meas tran out_first find v(out) at=$tcheck > /dev/null
meas tran pre_p find v(xdut.pre_p) at=$tcheck > /dev/null
meas tran pre_n find v(xdut.pre_n) at=$tcheck > /dev/null
meas tran out_final find v(out) at=$tsettle > /dev/null
meas tran tdec trig v(lclk) val=$vhalf fall=2 targ v(out) val=$vhalf rise=1 td=$tcheck > /dev/null
meas tran supply avg i(vsupply) from=$tstart to=$tend > /dev/null

* The +1 mV decision counts only when the -50 mV one came first.
if out_first < $vhalf
  if out_final > $vhalf
    let tdec_ns = tdec * 1e9
    echo "tdec_ns = $&tdec_ns"
  else
    echo "decision: +1 mV decision did not reach out"
  end
else
  echo "decision: -50 mV decision did not clear out"
end
let comparator_ua = -supply * 1e6
echo "comparator_ua = $&comparator_ua"

* latch pair overdrive at the preamp output common mode
let vocm = (pre_p + pre_n) / 2
echo "vocm_v = $&vocm"
set vocm = $&vocm
alter vrep_g dc = $vocm
op
let vth_rep = abs(@m.xrep.msky130_fd_pr__pfet_01v8_lvt[vth])
let latch_vov = v(vdd) - $vocm - vth_rep
echo "latch_vov_v = $&latch_vov"
.endc
.end
