* written directly, not generated: netlists/ring_sub_s.cdl with the device's w 2u changed to 1.9u
* ===========================================================================
* ring_sub_s_w.cdl
* A netlist of ring_sub_s that the kit LVS deck must not match
* ===========================================================================
.subckt ring_sub_s D G S VSUB
MM1 D G S VSUB sg13_hv_nmos w=1.9u l=0.5u ng=2 m=1
.ends
