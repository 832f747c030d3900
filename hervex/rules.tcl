# ============================================================================
# rules.tcl
# SG13G2 layout rules under the kit's DRC deck names
# ============================================================================

# Rule name and value in um (um2 for areas)
namespace eval hx::rules {
    variable R [dict create \
        grid    0.005 \
        Act.a   0.15   Act.b   0.21 \
        Cnt.a   0.16   Cnt.b   0.18   Cnt.c   0.07   Cnt.d   0.07 \
        Cnt.e   0.14   Cnt.f   0.11   Cnt.g1  0.09   Cnt.g2  0.09 \
        Gat.a3  0.45   Gat.a4  0.40   Gat.b   0.18   Gat.b1  0.25 \
        Gat.c   0.18   Gat.d   0.07   Gat.e   0.09 \
        TGO.a   0.27   TGO.e   0.86   TGO.f   0.86 \
        NW.a    0.62   NW.c1   0.62   NW.e1   0.62   NW.f1   0.62 \
        pSD.j1  0.40 \
        Rppd.c  0.20   Rppd.d  0.18 \
        M1.a    0.16   M1.b    0.18   M1.c1   0.05   M1.d    0.09   M1.e    0.22 \
        V1.a    0.19   V1.b    0.22   V1.c1   0.05 \
        M2.a    0.20   M2.b    0.21   M2.c1   0.05   M2.d    0.144  M2.e    0.24 \
        V2.a    0.19   V2.b    0.22   V2.c1   0.05   V3.a    0.19   V3.c1   0.05 \
        M3.b    0.21   M3.c1   0.05   M3.d    0.144  M4.c1   0.05 \
        LU.a    20.0   LU.b    20.0   LU.d    6.0    LU.d1   6.0 \
    ]
}

# One rule by name, no default
proc hx::rule {name} {
    variable rules::R
    if {![dict exists $R $name]} {
        error "hx::rule: no SG13G2 rule '$name' in hervex/rules.tcl"
    }
    return [dict get $R $name]
}

# Every rule with its value
proc hx::rules::all {} {
    variable R
    return $R
}
