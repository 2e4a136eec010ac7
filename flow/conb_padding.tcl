# sky130hd: a conb_1 (here the tie cell that holds rst_s1's D at 1) placed against some
# neighbours breaks npc.2 in the GDS (a trap met on this machine, `signoff help closing`). One
# site of padding on each side, set before each legalisation: flow/config.mk sources this ahead
# of detailed placement, the clock tree's and global routing's, each a session of its own.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
