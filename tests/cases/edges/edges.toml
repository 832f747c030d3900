# ============================================================================
# edges.toml
# Signoff drc and lvs of the parameter-edge cells
# ============================================================================

# Run with --only drc,lvs. This is not a sign-off of the project.
kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[library]
cells     = ["e_pair_min", "e_pair_wide", "e_pair_long", "e_pair_many", "e_pair_odd", "e_pairx_min", "e_pairx_wide", "e_pairx_long", "e_pairx_many", "e_pairx_odd", "e_ppair_min", "e_ppair_wide", "e_ppair_long", "e_ppair_many", "e_ppair_odd", "e_ppairx_min", "e_ppairx_wide", "e_ppairx_many", "e_ring_sub_min", "e_ring_nw_min", "e_ring_nw_odd", "e_ring_sub_big", "e_ring_nw_many", "e_mirror_bits1", "e_mirror_many", "e_mirror_min", "e_mirror_wide", "e_mirror_long", "e_mirror_odd", "e_mirror_sw", "e_mirror_swmax", "e_rppd_min", "e_rppd_max", "e_rppd_big", "e_rppd_par", "e_rppd_odd", "e_npn_min", "e_npn_max"]
layout    = "build/edges/gds/{cell}.gds"
schematic = "build/edges/netlists/{cell}.spice"
