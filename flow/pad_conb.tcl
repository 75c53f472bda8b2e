# sky130hd: a tie cell (conb_1) beside some cells breaks the deck's npc.2 spacing: one free site on each
# side of it, set before each legalisation (detailed place, CTS and its repair, global route's repair).
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
