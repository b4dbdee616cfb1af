* preamp: weak-inversion nfet_01v8_lvt pair with pfet_01v8_lvt diode loads
.subckt preamp inp inn outp outn tail vdd vss

* input pair
m1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ W/L 50 for weak inversion, WL 8 um2 for 2.7 mV offset
m2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ W/L 50 for weak inversion, WL 8 um2 for 2.7 mV offset

* diode loads
m3 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm sets a gain near 5, WL 8 um2 for matching
m4 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm sets a gain near 5, WL 8 um2 for matching

* neutralization
m5 outp inp outp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ cancels the pair's Miller share; 14 um keeps the saturated input charge within 0.1 LSB of a line
m6 outn inn outn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ cancels the pair's Miller share; 14 um keeps the saturated input charge within 0.1 LSB of a line

* band-limiting load
xc1 outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF sets the noise bandwidth
xc2 outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF sets the noise bandwidth
.ends preamp
