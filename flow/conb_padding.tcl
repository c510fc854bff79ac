# conb_1 beside some cells breaks the kit's npc.2 rule, so it keeps a site clear on either side.
# The padding lives only in the placer's session, so every step that legalises sources this first.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
