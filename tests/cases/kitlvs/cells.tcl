# ============================================================================
# cells.tcl
# Layouts that differ from the listed cells of the same name
# ============================================================================

# rppd_s drawn with two dummy bars at each end instead of one
hx::cell rppd_s hx::rppd_array {ratio 4 na 2 w 1 l 5 ndummy 2 tap_w 0.6}
