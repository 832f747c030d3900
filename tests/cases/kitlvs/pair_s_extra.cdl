* written directly, not generated: netlists/pair_s.cdl with a port EXTRA that connects to nothing
* ===========================================================================
* pair_s_extra.cdl
* A netlist of pair_s with one port more than the layout has
* ===========================================================================
.subckt pair_s D1 D2 G1 G2 S VSUB EXTRA
MMA D1 G1 S VSUB sg13_hv_nmos w=8u l=1u ng=4 m=1
MMB D2 G2 S VSUB sg13_hv_nmos w=8u l=1u ng=4 m=1
MMD D1 VSUB VSUB VSUB sg13_hv_nmos w=4u l=1u ng=2 m=1
.ends
