* comparator: preamp, StrongARM with SR latch, bias mirror
.include preamp.spice
.include strongarm.spice
.include bias_mirror.spice

.subckt comparator inp inn lclk ibias out outb vdd vss
xbias ibias tail vss bias_mirror
xpre inp inn pre_p pre_n tail vdd vss preamp
xlatch pre_p pre_n lclk out outb vdd vss strongarm
.ends comparator
