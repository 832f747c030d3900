# ============================================================================
# cells.tcl
# Cells at the edges of every parameter range
# ============================================================================

# Differential pairs (lengths in um)
hx::cell e_pair_min     hx::nmos_pair {w 0.32  l 0.45  nf 2  ndummy 1 tap_w 0.32 rows 1}
hx::cell e_pair_wide    hx::nmos_pair {w 50    l 0.45  nf 4  ndummy 4 tap_w 5 rows 1}
hx::cell e_pair_long    hx::nmos_pair {w 0.32  l 20    nf 4  ndummy 1 tap_w 0.32 rows 1}
hx::cell e_pair_many    hx::nmos_pair {w 1     l 0.45  nf 64 ndummy 1 tap_w 0.6 rows 1}
hx::cell e_pair_odd     hx::nmos_pair {w 1.005 l 0.455 nf 8  ndummy 3 tap_w 0.455 rows 1}

# Two-row differential pairs, A B B A over B A A B (lengths in um)
hx::cell e_pairx_min    hx::nmos_pair {w 0.32  l 0.45  nf 4  ndummy 1 tap_w 0.32 rows 2}
hx::cell e_pairx_wide   hx::nmos_pair {w 50    l 0.45  nf 4  ndummy 4 tap_w 5 rows 2}
hx::cell e_pairx_long   hx::nmos_pair {w 0.32  l 20    nf 4  ndummy 1 tap_w 0.32 rows 2}
hx::cell e_pairx_many   hx::nmos_pair {w 1     l 0.45  nf 64 ndummy 1 tap_w 0.6 rows 2}
hx::cell e_pairx_odd    hx::nmos_pair {w 1.005 l 0.455 nf 8  ndummy 3 tap_w 0.455 rows 2}

# hv PMOS pairs in an n-well ring (lengths in um)
hx::cell e_ppair_min    hx::pmos_pair {w 0.32  l 0.4   nf 2  ndummy 1 tap_w 0.32 rows 1}
hx::cell e_ppair_wide   hx::pmos_pair {w 50    l 0.4   nf 4  ndummy 4 tap_w 5 rows 1}
hx::cell e_ppair_long   hx::pmos_pair {w 0.32  l 20    nf 4  ndummy 1 tap_w 0.32 rows 1}
hx::cell e_ppair_many   hx::pmos_pair {w 1     l 0.4   nf 64 ndummy 1 tap_w 0.6 rows 1}
hx::cell e_ppair_odd    hx::pmos_pair {w 1.005 l 0.405 nf 8  ndummy 3 tap_w 0.455 rows 1}
hx::cell e_ppairx_min   hx::pmos_pair {w 0.32  l 0.4   nf 4  ndummy 1 tap_w 0.32 rows 2}
hx::cell e_ppairx_wide  hx::pmos_pair {w 50    l 0.4   nf 4  ndummy 4 tap_w 5 rows 2}
hx::cell e_ppairx_many  hx::pmos_pair {w 1     l 0.4   nf 64 ndummy 4 tap_w 0.6 rows 2}

# Rings (lengths in um)
hx::cell e_ring_sub_min hx::ring {kind sub   inner_w 4.5 inner_h 4.5 w 0.32  l 0.45  nf 1  tap_w 0.32}
hx::cell e_ring_nw_min  hx::ring {kind nwell inner_w 4.5 inner_h 4.5 w 0.32  l 0.45  nf 1  tap_w 0.32}
hx::cell e_ring_nw_odd  hx::ring {kind nwell inner_w 12  inner_h 9   w 1.005 l 0.455 nf 3  tap_w 0.455}
hx::cell e_ring_sub_big hx::ring {kind sub   inner_w 200 inner_h 40  w 30    l 20    nf 5  tap_w 2}
hx::cell e_ring_nw_many hx::ring {kind nwell inner_w 70  inner_h 8   w 1     l 0.45  nf 64 tap_w 5}

# hv PMOS mirrors, nref and nbase in units (lengths in um). Note that
# e_mirror_bits1 puts ref and b0 exactly one pitch off centre, the most
# allowed, and e_mirror_odd has three single slots.
hx::cell e_mirror_bits1 hx::pmos_mirror {bits 1 nref 1  nbase 2  w 1     l 0.4   ndummy 4 tap_w 0.6   switches 0}
hx::cell e_mirror_many  hx::pmos_mirror {bits 7 nref 64 nbase 64 w 1     l 0.4   ndummy 1 tap_w 0.6   switches 0}
hx::cell e_mirror_min   hx::pmos_mirror {bits 2 nref 2  nbase 2  w 0.32  l 0.4   ndummy 1 tap_w 0.32  switches 0}
hx::cell e_mirror_wide  hx::pmos_mirror {bits 1 nref 1  nbase 2  w 50    l 0.4   ndummy 2 tap_w 5     switches 0}
hx::cell e_mirror_long  hx::pmos_mirror {bits 1 nref 2  nbase 2  w 0.32  l 20    ndummy 2 tap_w 0.32  switches 0}
hx::cell e_mirror_odd   hx::pmos_mirror {bits 3 nref 3  nbase 5  w 1.005 l 0.455 ndummy 3 tap_w 0.455 switches 0}

# Mirrors with series switches
hx::cell e_mirror_sw    hx::pmos_mirror {bits 3 nref 2  nbase 2  w 1     l 0.5   ndummy 1 tap_w 0.6   switches 1}
hx::cell e_mirror_swmax hx::pmos_mirror {bits 7 nref 64 nbase 64 w 0.32  l 0.4   ndummy 2 tap_w 0.32  switches 1}

# rppd ratio arrays (lengths in um). e_rppd_max fills the 64 active bars,
# e_rppd_big takes every other key at its maximum, and e_rppd_par and
# e_rppd_odd give B in segments of 2 and of 4 parallel bars.
hx::cell e_rppd_min     hx::rppd_array {ratio 1    na 1  w 0.5   l 0.5   ndummy 1 tap_w 0.32}
hx::cell e_rppd_max     hx::rppd_array {ratio 63   na 1  w 0.5   l 0.5   ndummy 1 tap_w 0.32}
hx::cell e_rppd_big     hx::rppd_array {ratio 1    na 32 w 10    l 50    ndummy 4 tap_w 5}
hx::cell e_rppd_par     hx::rppd_array {ratio 6.5  na 1  w 1     l 2     ndummy 2 tap_w 0.6}
hx::cell e_rppd_odd     hx::rppd_array {ratio 2.25 na 1  w 1.005 l 2.505 ndummy 3 tap_w 0.455}

# npn13G2 arrays at the PCell's least and greatest Nx, with the narrowest
# and the widest ring (lengths in um)
hx::cell e_npn_min      hx::npn_cc {nx 1  tap_w 0.32}
hx::cell e_npn_max      hx::npn_cc {nx 10 tap_w 5}
