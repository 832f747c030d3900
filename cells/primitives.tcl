# The primitives that are signed off: one `hx::cell NAME GENERATOR PARAMS`
# a cell, three sizes of each generator (s, m, l). Lengths in um.
# Read by the Makefile, `make primitives` (hervex/make_cell.tcl) and the tests.

# Guard-ring cells: a substrate ring around an sg13_hv_nmos row and an
# n-well ring around an sg13_hv_pmos row, at three inner boxes.
hx::cell ring_sub_s hx::ring {kind sub inner_w 6 inner_h 6 w 1 l 0.5 nf 2 tap_w 0.6}
hx::cell ring_sub_m hx::ring {kind sub inner_w 20 inner_h 10 w 4 l 1 nf 8 tap_w 0.6}
hx::cell ring_sub_l hx::ring {kind sub inner_w 60 inner_h 40 w 20 l 2 nf 16 tap_w 1}
hx::cell ring_nw_s  hx::ring {kind nwell inner_w 6 inner_h 6 w 1 l 0.5 nf 2 tap_w 0.6}
hx::cell ring_nw_m  hx::ring {kind nwell inner_w 20 inner_h 10 w 4 l 1 nf 8 tap_w 0.6}
hx::cell ring_nw_l  hx::ring {kind nwell inner_w 60 inner_h 40 w 20 l 2 nf 16 tap_w 1}

# hv NMOS differential pair, per side w (finger) / l / nf.
hx::cell pair_s hx::nmos_pair {w 2 l 1 nf 4 ndummy 1 tap_w 0.6}
hx::cell pair_m hx::nmos_pair {w 5 l 2 nf 4 ndummy 1 tap_w 0.6}
hx::cell pair_l hx::nmos_pair {w 10 l 4 nf 8 ndummy 2 tap_w 1}
