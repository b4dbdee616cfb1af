* comparator as a schematic, with the latch nets inside a subcircuit
.subckt comparator inp inn lclk ibias out outb vdd vss
xbias ibias tail vss bias_mirror
xpre inp inn pre_p pre_n tail vdd vss preamp
xlatch pre_p pre_n lclk out outb vdd vss strongarm
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_pre_p pre_p vss 3f
cw_pre_n pre_n vss 3f
.ends comparator
