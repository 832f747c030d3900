* written directly, not generated: netlists/mirror_s.cdl with ports DB and D2 renamed DQ and DZ
* ===========================================================================
* mirror_s_rename.cdl
* A netlist of mirror_s whose two 8u outputs have no layout label
* ===========================================================================
.subckt mirror_s DR DQ D0 D1 DZ D3 G S VNW
MMR DR G S VNW sg13_hv_pmos w=6u l=1u ng=6 m=1
MMB DQ G S VNW sg13_hv_pmos w=8u l=1u ng=8 m=1
MM0 D0 G S VNW sg13_hv_pmos w=2u l=1u ng=2 m=1
MM1 D1 G S VNW sg13_hv_pmos w=4u l=1u ng=4 m=1
MM2 DZ G S VNW sg13_hv_pmos w=8u l=1u ng=8 m=1
MM3 D3 G S VNW sg13_hv_pmos w=16u l=1u ng=16 m=1
MMD S VNW VNW VNW sg13_hv_pmos w=2u l=1u ng=2 m=1
.ends
