* netlists/npn_s.cdl of commit 5f25c87 with the line QD16 deleted (sed), nothing else changed
* ===========================================================================
* npn_s_dummy15.cdl
* A netlist of npn_s with fifteen dummy units instead of sixteen
* ===========================================================================
.subckt npn_s C1 B1 E1 C8 B8 E8 VSUB
QD1 VSUB VSUB VSUB VSUB npn13G2 le=0.9u we=0.07u Nx=1
QD2 VSUB VSUB VSUB VSUB npn13G2 le=0.9u we=0.07u Nx=1
QD3 VSUB VSUB VSUB VSUB npn13G2 le=0.9u we=0.07u Nx=1
QD4 VSUB VSUB VSUB VSUB npn13G2 le=0.9u we=0.07u Nx=1
QD5 VSUB VSUB VSUB VSUB npn13G2 le=0.9u we=0.07u Nx=1
QD6 VSUB VSUB VSUB VSUB npn13G2 le=0.9u we=0.07u Nx=1
QQ8_1 C8 B8 E8 VSUB npn13G2 le=0.9u we=0.07u Nx=1
QQ8_2 C8 B8 E8 VSUB npn13G2 le=0.9u we=0.07u Nx=1
QQ8_3 C8 B8 E8 VSUB npn13G2 le=0.9u we=0.07u Nx=1
QD7 VSUB VSUB VSUB VSUB npn13G2 le=0.9u we=0.07u Nx=1
QD8 VSUB VSUB VSUB VSUB npn13G2 le=0.9u we=0.07u Nx=1
QQ8_4 C8 B8 E8 VSUB npn13G2 le=0.9u we=0.07u Nx=1
QQ1 C1 B1 E1 VSUB npn13G2 le=0.9u we=0.07u Nx=1
QQ8_5 C8 B8 E8 VSUB npn13G2 le=0.9u we=0.07u Nx=1
QD9 VSUB VSUB VSUB VSUB npn13G2 le=0.9u we=0.07u Nx=1
QD10 VSUB VSUB VSUB VSUB npn13G2 le=0.9u we=0.07u Nx=1
QQ8_6 C8 B8 E8 VSUB npn13G2 le=0.9u we=0.07u Nx=1
QQ8_7 C8 B8 E8 VSUB npn13G2 le=0.9u we=0.07u Nx=1
QQ8_8 C8 B8 E8 VSUB npn13G2 le=0.9u we=0.07u Nx=1
QD11 VSUB VSUB VSUB VSUB npn13G2 le=0.9u we=0.07u Nx=1
QD12 VSUB VSUB VSUB VSUB npn13G2 le=0.9u we=0.07u Nx=1
QD13 VSUB VSUB VSUB VSUB npn13G2 le=0.9u we=0.07u Nx=1
QD14 VSUB VSUB VSUB VSUB npn13G2 le=0.9u we=0.07u Nx=1
QD15 VSUB VSUB VSUB VSUB npn13G2 le=0.9u we=0.07u Nx=1
.ends
