* written directly, not generated: netlists/ring_nw_s.cdl with the device's l 0.5u changed to 0.6u
* ===========================================================================
* ring_nw_s_l.cdl
* A netlist of ring_nw_s that the kit LVS deck must not match
* ===========================================================================
.subckt ring_nw_s D G S VNW
MM1 D G S VNW sg13_hv_pmos w=2u l=0.6u ng=2 m=1
.ends
