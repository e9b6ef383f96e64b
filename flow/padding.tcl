# Room beside tie cells

# A conb_1 that abuts some cells breaks the kit's npc.2 rule, so it gets a site either side
# before every legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
