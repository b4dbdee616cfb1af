# sky130_fd_sc_hd__conb_1 placed right beside some cells breaks the npc.2 spacing rule,
# so tie cells keep one site free on each side.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
