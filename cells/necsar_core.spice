* necsar_core: sampling gates, both DAC sides, comparator and drivers
.include tgate.spice
.include cdac.spice
.include dac_driver.spice
.include phase_driver.spice
.include comparator.spice

.subckt necsar_core vinp vinn vrefp vrefn ibias clk
+ sample_l dn0_l dn1_l dn2_l dn3_l dn4_l dn5_l dn6_l dn7_l dn8_l dn9_l
+ up0_l up1_l up2_l up3_l up4_l up5_l up6_l up7_l up8_l up9_l
+ cmp_l clk_l vdd vddd vss

* logic outputs into the analog domain
xbs  sample_l vss vss vddd vddd sample sky130_fd_sc_hd__buf_2
xbd0 dn0_l vss vss vddd vddd dn0 sky130_fd_sc_hd__buf_2
xbd1 dn1_l vss vss vddd vddd dn1 sky130_fd_sc_hd__buf_2
xbd2 dn2_l vss vss vddd vddd dn2 sky130_fd_sc_hd__buf_2
xbd3 dn3_l vss vss vddd vddd dn3 sky130_fd_sc_hd__buf_2
xbd4 dn4_l vss vss vddd vddd dn4 sky130_fd_sc_hd__buf_2
xbd5 dn5_l vss vss vddd vddd dn5 sky130_fd_sc_hd__buf_2
xbd6 dn6_l vss vss vddd vddd dn6 sky130_fd_sc_hd__buf_2
xbd7 dn7_l vss vss vddd vddd dn7 sky130_fd_sc_hd__buf_2
xbd8 dn8_l vss vss vddd vddd dn8 sky130_fd_sc_hd__buf_2
xbd9 dn9_l vss vss vddd vddd dn9 sky130_fd_sc_hd__buf_2
xbu0 up0_l vss vss vddd vddd up0 sky130_fd_sc_hd__buf_2
xbu1 up1_l vss vss vddd vddd up1 sky130_fd_sc_hd__buf_2
xbu2 up2_l vss vss vddd vddd up2 sky130_fd_sc_hd__buf_2
xbu3 up3_l vss vss vddd vddd up3 sky130_fd_sc_hd__buf_2
xbu4 up4_l vss vss vddd vddd up4 sky130_fd_sc_hd__buf_2
xbu5 up5_l vss vss vddd vddd up5 sky130_fd_sc_hd__buf_2
xbu6 up6_l vss vss vddd vddd up6 sky130_fd_sc_hd__buf_2
xbu7 up7_l vss vss vddd vddd up7 sky130_fd_sc_hd__buf_2
xbu8 up8_l vss vss vddd vddd up8 sky130_fd_sc_hd__buf_2
xbu9 up9_l vss vss vddd vddd up9 sky130_fd_sc_hd__buf_2

* clock and phases
xphase sample clk s sb lclk vdd vss phase_driver
xbclk clk vss vss vddd vddd clk_l sky130_fd_sc_hd__buf_2

* sampling gates
xgatep vinp top_p s sb vdd vss tgate
xgaten vinn top_n s sb vdd vss tgate

* bottom-plate drivers
xdriver dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9
+ pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9
+ na0 na1 na2 na3 na4 na5 na6 na7 na8 na9
+ nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9
+ vdd vss dac_driver

* capacitor arrays
xdacp top_p vrefp vrefn pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 vdd vss cdac
xdacn top_n vrefp vrefn na0 na1 na2 na3 na4 na5 na6 na7 na8 na9
+ nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 vdd vss cdac

* comparator and its logic input
xcomp top_p top_n lclk ibias cmp cmpb vdd vss comparator
xbcmp cmp vss vss vddd vddd cmp_l sky130_fd_sc_hd__buf_2
xbcmpb cmpb vss vss vddd vddd cmpb_l sky130_fd_sc_hd__buf_2

* wire-load estimates between blocks
* The plates' routes from each array's spine to its gate and the comparator's input are
* about 100 um of metal4; the arrays' own top-plate wiring is in their extraction.
cw_top_p top_p vss 10f
cw_top_n top_n vss 10f
cw_sample sample vss 5f
cw_s s vss 10f
cw_sb sb vss 10f
cw_lclk lclk vss 10f
cw_cmp cmp vss 5f
cw_cmpb cmpb vss 5f
cw_clk clk vss 10f
cw_dn0 dn0 vss 3f
cw_dn1 dn1 vss 3f
cw_dn2 dn2 vss 3f
cw_dn3 dn3 vss 3f
cw_dn4 dn4 vss 3f
cw_dn5 dn5 vss 3f
cw_dn6 dn6 vss 3f
cw_dn7 dn7 vss 3f
cw_dn8 dn8 vss 3f
cw_dn9 dn9 vss 3f
cw_up0 up0 vss 3f
cw_up1 up1 vss 3f
cw_up2 up2 vss 3f
cw_up3 up3 vss 3f
cw_up4 up4 vss 3f
cw_up5 up5 vss 3f
cw_up6 up6 vss 3f
cw_up7 up7 vss 3f
cw_up8 up8 vss 3f
cw_up9 up9 vss 3f
cw_pa0 pa0 vss 5f
cw_pa1 pa1 vss 5f
cw_pa2 pa2 vss 5f
cw_pa3 pa3 vss 5f
cw_pa4 pa4 vss 5f
cw_pa5 pa5 vss 5f
cw_pa6 pa6 vss 5f
cw_pa7 pa7 vss 5f
cw_pa8 pa8 vss 5f
cw_pa9 pa9 vss 5f
cw_pb0 pb0 vss 5f
cw_pb1 pb1 vss 5f
cw_pb2 pb2 vss 5f
cw_pb3 pb3 vss 5f
cw_pb4 pb4 vss 5f
cw_pb5 pb5 vss 5f
cw_pb6 pb6 vss 5f
cw_pb7 pb7 vss 5f
cw_pb8 pb8 vss 5f
cw_pb9 pb9 vss 5f
cw_na0 na0 vss 5f
cw_na1 na1 vss 5f
cw_na2 na2 vss 5f
cw_na3 na3 vss 5f
cw_na4 na4 vss 5f
cw_na5 na5 vss 5f
cw_na6 na6 vss 5f
cw_na7 na7 vss 5f
cw_na8 na8 vss 5f
cw_na9 na9 vss 5f
cw_nb0 nb0 vss 5f
cw_nb1 nb1 vss 5f
cw_nb2 nb2 vss 5f
cw_nb3 nb3 vss 5f
cw_nb4 nb4 vss 5f
cw_nb5 nb5 vss 5f
cw_nb6 nb6 vss 5f
cw_nb7 nb7 vss 5f
cw_nb8 nb8 vss 5f
cw_nb9 nb9 vss 5f
.ends necsar_core
