# ============================================================================
# primitives.tcl
# Signed-off primitives, three sizes of each generator
# ============================================================================

# Substrate and n-well rings (lengths in um)
hx::cell ring_sub_s hx::ring {kind sub   inner_w 6  inner_h 6  w 1  l 0.5 nf 2  tap_w 0.6}
hx::cell ring_sub_m hx::ring {kind sub   inner_w 20 inner_h 10 w 4  l 1   nf 8  tap_w 0.6}
hx::cell ring_sub_l hx::ring {kind sub   inner_w 60 inner_h 40 w 20 l 2   nf 16 tap_w 1}
hx::cell ring_nw_s  hx::ring {kind nwell inner_w 6  inner_h 6  w 1  l 0.5 nf 2  tap_w 0.6}
hx::cell ring_nw_m  hx::ring {kind nwell inner_w 20 inner_h 10 w 4  l 1   nf 8  tap_w 0.6}
hx::cell ring_nw_l  hx::ring {kind nwell inner_w 60 inner_h 40 w 20 l 2   nf 16 tap_w 1}

# hv NMOS differential pairs, w l nf per side (lengths in um)
hx::cell pair_s     hx::nmos_pair {w 2  l 1 nf 4 ndummy 1 tap_w 0.6 rows 1}
hx::cell pair_m     hx::nmos_pair {w 5  l 2 nf 4 ndummy 1 tap_w 0.6 rows 1}
hx::cell pair_l     hx::nmos_pair {w 10 l 4 nf 8 ndummy 2 tap_w 1   rows 1}

# The pair_m device in two cross-coupled rows, A B B A over B A A B
hx::cell pairx_m    hx::nmos_pair {w 5  l 2 nf 4 ndummy 1 tap_w 0.6 rows 2}

# hv PMOS differential pairs in an n-well ring (lengths in um). ppair_l is
# the amplifier's input device of the plan, about 330 um2 a side (W·L =
# 8.25 x 5 x 8 = 330 um2), until blocks/bandgap/sizes.tcl sets it.
hx::cell ppair_s    hx::pmos_pair {w 2    l 1 nf 4 ndummy 1 tap_w 0.6 rows 1}
hx::cell ppair_m    hx::pmos_pair {w 5    l 2 nf 4 ndummy 1 tap_w 0.6 rows 1}
hx::cell ppair_l    hx::pmos_pair {w 8.25 l 5 nf 8 ndummy 2 tap_w 1   rows 2}

# hv PMOS mirrors: units of two fingers, nref and nbase in units, binary
# groups of 1, 2, 4 ... units (lengths in um)
hx::cell mirror_s   hx::pmos_mirror {bits 4 nref 3 nbase 4 w 1 l 1 ndummy 1 tap_w 0.6 switches 0}
hx::cell mirror_m   hx::pmos_mirror {bits 6 nref 8 nbase 8 w 2 l 2 ndummy 1 tap_w 0.6 switches 0}
hx::cell mirror_l   hx::pmos_mirror {bits 6 nref 4 nbase 4 w 4 l 4 ndummy 2 tap_w 1 switches 0}

# rppd ratio arrays: ratio R_B / R_A, A of na unit bars in series (lengths
# in um)
hx::cell rppd_s     hx::rppd_array {ratio 4     na 2 w 1 l 5  ndummy 1 tap_w 0.6}
hx::cell rppd_m     hx::rppd_array {ratio 10.25 na 4 w 1 l 10 ndummy 1 tap_w 0.6}
hx::cell rppd_l     hx::rppd_array {ratio 16    na 1 w 2 l 20 ndummy 2 tap_w 1}

# npn13G2 1:8 common-centroid arrays with a dummy ring: nx is the kit PCell's
# emitter count of every unit (lengths in um)
hx::cell npn_s      hx::npn_cc {nx 1 tap_w 0.6}
hx::cell npn_m      hx::npn_cc {nx 2 tap_w 0.6}
hx::cell npn_l      hx::npn_cc {nx 4 tap_w 1}
