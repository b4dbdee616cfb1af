* array_load: one side of the capacitor array as the comparator input sees it
.subckt array_load top vss
xarray top vss sky130_fd_pr__cap_mim_m3_1 w=52.8 l=52.8 ; 5.61 pF, the AC capacitance of one cdac side at tt with its switches at the start state
.ends array_load
