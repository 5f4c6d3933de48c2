# Taps at the kit's latch-up distance

tapcell -distance $::env(SR16_TAP_DISTANCE) -tapcell_master $::env(TAP_CELL_NAME)
