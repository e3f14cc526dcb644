# ----------------------------------------------------------------------------
# tapcell.tcl  Well taps of the huft12t platform
# ----------------------------------------------------------------------------
# tapcell places a checkerboard, a tap every 2 d along a row with every other
# row shifted by d. A diffusion counts the taps of its own row and of the row
# across its well, so d = 14 um keeps it within 15 um of a tap.
tapcell \
  -distance 14 \
  -tapcell_master "$::env(TAP_CELL_NAME)"
