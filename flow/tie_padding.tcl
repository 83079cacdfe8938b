# =============================================================================
# tie_padding.tcl  Keep space beside the tie cells
# =============================================================================

# A conb_1 placed against some cells breaks npc.2 in the kit's DRC, so it gets
# one site on each side. Padding is not kept in the database, so this runs
# ahead of every step that legalises.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
