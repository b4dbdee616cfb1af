* adc_fixture: supplies, references, clock, reset and pin loads around the whole converter
* The deck that includes this defines vinp_src, vinn_src, start_src, test_src,
* redundant_src and fc0_src to fc9_src, and the parameter tclk.

* supplies and references
vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd}
vvrefp vrefp_src 0 {vrefp}
vvrefn vrefn_src 0 {vrefn}
rrefp vrefp_src vrefp 10
rrefn vrefn_src vrefn 10
ibias vdd ibias {ibias}

* source impedances
rinp vinp_src vinp {rsrc}
rinn vinn_src vinn {rsrc}
rstart start_src start 50
rtest test_src test_en 50
rredundant redundant_src redundant 50
rfc0 fc0_src fc0 50
rfc1 fc1_src fc1 50
rfc2 fc2_src fc2 50
rfc3 fc3_src fc3 50
rfc4 fc4_src fc4 50
rfc5 fc5_src fc5 50
rfc6 fc6_src fc6 50
rfc7 fc7_src fc7 50
rfc8 fc8_src fc8 50
rfc9 fc9_src fc9 50

* clock, and reset released at a falling edge
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 50
vreset reset_src 0 pwl(0 {vdd} {2*tclk} {vdd} {2*tclk+1n} 0)
rreset reset_src reset 50

* device under test
xadc vinp vinn vrefp vrefn ibias clk reset start test_en redundant
+ fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done cmp_out
+ vdd vddd 0 necsar

* receiving gates on the output pins
xload0 code0 0 0 vddd vddd load0 sky130_fd_sc_hd__inv_1
xload1 code1 0 0 vddd vddd load1 sky130_fd_sc_hd__inv_1
xload2 code2 0 0 vddd vddd load2 sky130_fd_sc_hd__inv_1
xload3 code3 0 0 vddd vddd load3 sky130_fd_sc_hd__inv_1
xload4 code4 0 0 vddd vddd load4 sky130_fd_sc_hd__inv_1
xload5 code5 0 0 vddd vddd load5 sky130_fd_sc_hd__inv_1
xload6 code6 0 0 vddd vddd load6 sky130_fd_sc_hd__inv_1
xload7 code7 0 0 vddd vddd load7 sky130_fd_sc_hd__inv_1
xload8 code8 0 0 vddd vddd load8 sky130_fd_sc_hd__inv_1
xload9 code9 0 0 vddd vddd load9 sky130_fd_sc_hd__inv_1
xloaddone done 0 0 vddd vddd loaddone sky130_fd_sc_hd__inv_1
xloadcmp cmp_out 0 0 vddd vddd loadcmp sky130_fd_sc_hd__inv_1
