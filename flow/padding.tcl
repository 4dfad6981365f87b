# ==============================================================
# padding.tcl  Placement padding of the tie cell
# ==============================================================
# conb_1 placed against some cells breaks the kit's npc.2 spacing in the
# GDS, which the router does not see. Pad it by a site on each side before
# every legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
