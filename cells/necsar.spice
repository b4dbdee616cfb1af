* necsar: the analog core with the SAR logic in d_cosim
.include necsar_core.spice

.subckt necsar vinp vinn vrefp vrefn ibias clk reset start test_en redundant
+ fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done cmp_out
+ vdd vddd vss

* analog core
xcore vinp vinn vrefp vrefn ibias clk
+ sample_l dn0_l dn1_l dn2_l dn3_l dn4_l dn5_l dn6_l dn7_l dn8_l dn9_l
+ up0_l up1_l up2_l up3_l up4_l up5_l up6_l up7_l up8_l up9_l
+ cmp_l clk_l vdd vddd vss necsar_core

* pin input cells
xin_reset reset vss vss vddd vddd reset_l sky130_fd_sc_hd__buf_2
xin_start start vss vss vddd vddd start_l sky130_fd_sc_hd__buf_2
xin_test_en test_en vss vss vddd vddd test_en_l sky130_fd_sc_hd__buf_2
xin_redundant redundant vss vss vddd vddd redundant_l sky130_fd_sc_hd__buf_2
xin_fc0 fc0 vss vss vddd vddd fc0_l sky130_fd_sc_hd__buf_2
xin_fc1 fc1 vss vss vddd vddd fc1_l sky130_fd_sc_hd__buf_2
xin_fc2 fc2 vss vss vddd vddd fc2_l sky130_fd_sc_hd__buf_2
xin_fc3 fc3 vss vss vddd vddd fc3_l sky130_fd_sc_hd__buf_2
xin_fc4 fc4 vss vss vddd vddd fc4_l sky130_fd_sc_hd__buf_2
xin_fc5 fc5 vss vss vddd vddd fc5_l sky130_fd_sc_hd__buf_2
xin_fc6 fc6 vss vss vddd vddd fc6_l sky130_fd_sc_hd__buf_2
xin_fc7 fc7 vss vss vddd vddd fc7_l sky130_fd_sc_hd__buf_2
xin_fc8 fc8 vss vss vddd vddd fc8_l sky130_fd_sc_hd__buf_2
xin_fc9 fc9 vss vss vddd vddd fc9_l sky130_fd_sc_hd__buf_2

* logic inputs
ain_clk [clk_l] [clk_d] logic_in
ain_reset [reset_l] [reset_d] logic_in
ain_start [start_l] [start_d] logic_in
ain_test_en [test_en_l] [test_en_d] logic_in
ain_redundant [redundant_l] [redundant_d] logic_in
ain_fc0 [fc0_l] [fc0_d] logic_in
ain_fc1 [fc1_l] [fc1_d] logic_in
ain_fc2 [fc2_l] [fc2_d] logic_in
ain_fc3 [fc3_l] [fc3_d] logic_in
ain_fc4 [fc4_l] [fc4_d] logic_in
ain_fc5 [fc5_l] [fc5_d] logic_in
ain_fc6 [fc6_l] [fc6_d] logic_in
ain_fc7 [fc7_l] [fc7_d] logic_in
ain_fc8 [fc8_l] [fc8_d] logic_in
ain_fc9 [fc9_l] [fc9_d] logic_in
ain_cmp [cmp_l] [cmp_d] logic_in

* SAR logic
* The wrapper's output vectors come in the order that vlnggen gives them: the pins,
* then the DAC controls (scripts/build_cosim.tcl checks it).
alogic [clk_d reset_d start_d test_en_d redundant_d fc9_d fc8_d fc7_d fc6_d fc5_d fc4_d fc3_d fc2_d fc1_d fc0_d cmp_d]
+ [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d cmp_out_d
+ sample_d dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+ up9_d up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d up0_d] sar_logic

* logic outputs
aout_sample [sample_d] [sample_l] logic_out
aout_dn0 [dn0_d] [dn0_l] logic_out
aout_dn1 [dn1_d] [dn1_l] logic_out
aout_dn2 [dn2_d] [dn2_l] logic_out
aout_dn3 [dn3_d] [dn3_l] logic_out
aout_dn4 [dn4_d] [dn4_l] logic_out
aout_dn5 [dn5_d] [dn5_l] logic_out
aout_dn6 [dn6_d] [dn6_l] logic_out
aout_dn7 [dn7_d] [dn7_l] logic_out
aout_dn8 [dn8_d] [dn8_l] logic_out
aout_dn9 [dn9_d] [dn9_l] logic_out
aout_up0 [up0_d] [up0_l] logic_out
aout_up1 [up1_d] [up1_l] logic_out
aout_up2 [up2_d] [up2_l] logic_out
aout_up3 [up3_d] [up3_l] logic_out
aout_up4 [up4_d] [up4_l] logic_out
aout_up5 [up5_d] [up5_l] logic_out
aout_up6 [up6_d] [up6_l] logic_out
aout_up7 [up7_d] [up7_l] logic_out
aout_up8 [up8_d] [up8_l] logic_out
aout_up9 [up9_d] [up9_l] logic_out
aout_code0 [code0_d] [code0_o] logic_out
aout_code1 [code1_d] [code1_o] logic_out
aout_code2 [code2_d] [code2_o] logic_out
aout_code3 [code3_d] [code3_o] logic_out
aout_code4 [code4_d] [code4_o] logic_out
aout_code5 [code5_d] [code5_o] logic_out
aout_code6 [code6_d] [code6_o] logic_out
aout_code7 [code7_d] [code7_o] logic_out
aout_code8 [code8_d] [code8_o] logic_out
aout_code9 [code9_d] [code9_o] logic_out
aout_done [done_d] [done_o] logic_out
aout_cmp_out [cmp_out_d] [cmp_out_o] logic_out

* output pin cells
xout_code0 code0_o vss vss vddd vddd code0 sky130_fd_sc_hd__buf_2
xout_code1 code1_o vss vss vddd vddd code1 sky130_fd_sc_hd__buf_2
xout_code2 code2_o vss vss vddd vddd code2 sky130_fd_sc_hd__buf_2
xout_code3 code3_o vss vss vddd vddd code3 sky130_fd_sc_hd__buf_2
xout_code4 code4_o vss vss vddd vddd code4 sky130_fd_sc_hd__buf_2
xout_code5 code5_o vss vss vddd vddd code5 sky130_fd_sc_hd__buf_2
xout_code6 code6_o vss vss vddd vddd code6 sky130_fd_sc_hd__buf_2
xout_code7 code7_o vss vss vddd vddd code7 sky130_fd_sc_hd__buf_2
xout_code8 code8_o vss vss vddd vddd code8 sky130_fd_sc_hd__buf_2
xout_code9 code9_o vss vss vddd vddd code9 sky130_fd_sc_hd__buf_2
xout_done done_o vss vss vddd vddd done sky130_fd_sc_hd__buf_2
xout_cmp_out cmp_out_o vss vss vddd vddd cmp_out sky130_fd_sc_hd__buf_2

* Bridges stand for the logic's own gates, so their delays are kept short;
* the sky130_fd_sc_hd cells beside them give the real drive and load.
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model sar_logic d_cosim simulation="$ROOT/build/cosim/necsar_cosim.so"
.ends necsar
