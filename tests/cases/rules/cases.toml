# ============================================================================
# cases.toml
# Signoff drc of the rules.py test cells
# ============================================================================

# Run with --only drc. Cases drawn past a limit fail on purpose.
name = "rule_cases"
kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[library]
cells  = ["lu_19_9", "lu_20_1", "lu_gap_20_1", "lu_two_ab", "lu_two_ba", "lu_nwell", "lu_diag_20", "lu_oct_21",
          "m1e_0_21", "m1e_0_23", "m1e_run_0_99", "m1e_run_1_01", "m1e_w_0_30", "m1e_w_0_31",
          "m1e_two_ab", "m1e_two_ba", "m1f_0_59", "m1f_0_61",
          "m2e_0_23", "m2e_0_25", "m2e_run_0_99", "m2e_two_ab", "m2e_two_ba", "m2f_0_59", "m2f_0_61",
          "tm2_4_99", "tm2_5_01", "tm2_run_49_9", "tm2_two_ab", "tm2_two_ba"]
layout = "build/rules/cases/{cell}.gds"
