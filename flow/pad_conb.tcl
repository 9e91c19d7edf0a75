# One site free on each side of every tie cell (sky130_fd_sc_hd__conb_1) in the legalisations of the
# step that sources this file: conb_1 beside some cells breaks the kit's npc.2 rule. The stock flow
# sources it before detail placement, CTS and global route (PRE_*_TCL in flow/config.mk); the flow's
# global padding (CELL_PAD_IN_SITES_DETAIL_PLACEMENT) does not replace a master's own.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
