# a tie cell beside some cells breaks npc.2 in the GDS, so it is kept one
# site clear of its neighbours at every legalisation
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
