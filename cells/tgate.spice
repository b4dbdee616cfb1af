* tgate: sampling transmission gate, one a side
.subckt tgate in out s sb vdd vss
xn in s out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; with xp, under 1 kohm near 0.95 V at ss_cold
xp in sb out vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; carries the top of the range, sets the mid-range peak
.ends tgate
