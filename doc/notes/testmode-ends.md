# Test mode near the ends of the range

The first testmode searched codes 257, 512 and 767 and placed its first conversion at the ideal point (K - 512) LSB. The top-plate attenuation moves every transition towards the middle by the fitted gain (1.022 at tt), so near the ends the real transition lies about 10 LSB inside the ideal point. At K = 1016 the ideal point is 787.5 mV, the transition 771.0 mV, and a conversion at the ideal point saturates at 1023. The bracket that followed from that code missed both the transition and the flip, and the search would have measured nothing. The middle codes hid this, because there the shift is under 3 LSB.

The bench now converts -0.6 V and +0.6 V first and takes the gain and the mid-scale code from those two codes. The first conversion of each K sits where that line puts the transition, and the 4 LSB bracket is scaled by the same gain. The codes are now 8, 512 and 1016, so every CI run shows both ends. At tt the brackets held every transition and every flip lay on its transition (error_lsb = 0, bracket_misses = 0), for two more frames than before.
