* written directly, not generated: netlists/pair_s.cdl with the names D1 and D2 swapped
* ===========================================================================
* pair_s_swap.cdl
* A netlist of pair_s whose drain ports are swapped against the labels
* ===========================================================================
.subckt pair_s D2 D1 G1 G2 S VSUB
MMA D2 G1 S VSUB sg13_hv_nmos w=8u l=1u ng=4 m=1
MMB D1 G2 S VSUB sg13_hv_nmos w=8u l=1u ng=4 m=1
MMD D2 VSUB VSUB VSUB sg13_hv_nmos w=4u l=1u ng=2 m=1
.ends
