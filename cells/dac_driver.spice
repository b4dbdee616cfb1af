* dac_driver: true and complement gate drives for both arrays' bottom-plate switches

* one channel: in to true through two inverters, to complement through a pass gate and one
* The output stages take width = out_n and 2 out_n, minimum unless the channel says otherwise.
.subckt dac_channel in true complement vdd vss out_n=0.42
xfirst_n inverted in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives one inverter
xfirst_p inverted in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for equal edges
xtrue_n true inverted vss vss sky130_fd_pr__nfet_01v8 w={out_n} l=0.15 ad={out_n*0.29} as={out_n*0.29} pd={2*out_n+0.58} ps={2*out_n+0.58} ; one switch gate and its route
xtrue_p true inverted vdd vdd sky130_fd_pr__pfet_01v8 w={2*out_n} l=0.15 ad={out_n*0.58} as={out_n*0.58} pd={4*out_n+0.58} ps={4*out_n+0.58} ; twice the nfet for equal edges
xpass_n passed vdd in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; always on, matches the first inverter's delay
xpass_p passed vss in vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; always on, matches the first inverter's delay
xcomplement_n complement passed vss vss sky130_fd_pr__nfet_01v8 w={out_n} l=0.15 ad={out_n*0.29} as={out_n*0.29} pd={2*out_n+0.58} ps={2*out_n+0.58} ; same as the true output
xcomplement_p complement passed vdd vdd sky130_fd_pr__pfet_01v8 w={2*out_n} l=0.15 ad={out_n*0.58} as={out_n*0.58} pd={4*out_n+0.58} ps={4*out_n+0.58} ; same as the true output
.ends dac_channel

.subckt dac_driver
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9
+ pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9
+ na0 na1 na2 na3 na4 na5 na6 na7 na8 na9
+ nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9
+ vdd vss

* dn to P's half a and N's half b, channel 8 for C_8m and 9 for C_r
xdn0 dn0 pa0 nb0 vdd vss dac_channel
xdn1 dn1 pa1 nb1 vdd vss dac_channel
xdn2 dn2 pa2 nb2 vdd vss dac_channel
xdn3 dn3 pa3 nb3 vdd vss dac_channel
xdn4 dn4 pa4 nb4 vdd vss dac_channel
xdn5 dn5 pa5 nb5 vdd vss dac_channel
xdn6 dn6 pa6 nb6 vdd vss dac_channel
xdn7 dn7 pa7 nb7 vdd vss dac_channel
xdn8 dn8 pa8 nb8 vdd vss dac_channel out_n=0.84 ; twice the minimum for C_8m's 29 um of switch gate, 2.4 times the old load
xdn9 dn9 pa9 nb9 vdd vss dac_channel

* up to N's half a and P's half b
xup0 up0 na0 pb0 vdd vss dac_channel
xup1 up1 na1 pb1 vdd vss dac_channel
xup2 up2 na2 pb2 vdd vss dac_channel
xup3 up3 na3 pb3 vdd vss dac_channel
xup4 up4 na4 pb4 vdd vss dac_channel
xup5 up5 na5 pb5 vdd vss dac_channel
xup6 up6 na6 pb6 vdd vss dac_channel
xup7 up7 na7 pb7 vdd vss dac_channel
xup8 up8 na8 pb8 vdd vss dac_channel out_n=0.84 ; twice the minimum for C_8m's 29 um of switch gate, 2.4 times the old load
xup9 up9 na9 pb9 vdd vss dac_channel
.ends dac_driver
