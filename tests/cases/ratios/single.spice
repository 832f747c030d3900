* ===========================================================================
* single.spice
* rppd_l written out: A 1 bar, B 3 bars in series
* ===========================================================================
* Magic's extracted form, written directly, not generated. Row D D B A B B D D, every bar
* l 20 um and w 2 um, so A is 10 squares and B is 30.
.subckt rppd_l A1 A2 B1 B2 VSUB
X0 VSUB__t0 VSUB__t1 VSUB rppd l=20u w=2u postsim=1
X1 VSUB__t2 VSUB__t3 VSUB rppd l=20u w=2u postsim=1
X2 B1__t0 net_b1 VSUB rppd l=20u w=2u postsim=1
X3 A1__t0 A2__t0 VSUB rppd l=20u w=2u postsim=1
X4 net_b1__t1 net_b2 VSUB rppd l=20u w=2u postsim=1
X5 net_b2 B2__t0 VSUB rppd l=20u w=2u postsim=1
X6 VSUB__t4 VSUB__t5 VSUB rppd l=20u w=2u postsim=1
X7 VSUB__t6 VSUB__t7 VSUB rppd l=20u w=2u postsim=1
Rw0 A1 A1__t0 4.83149
Rw1 A2 A2__t0 4.83149
Rw2 B1 B1__t0 4.76258
Rw3 B2 B2__t0 4.76258
Rw4 net_b1 net_b1__t1 9.75545
Rw5 VSUB VSUB__t0 10.7445
Rw6 VSUB VSUB__t1 15.1057
Rw7 VSUB VSUB__t2 12.2128
Rw8 VSUB VSUB__t3 11.5481
Rw9 VSUB VSUB__t4 12.2128
Rw10 VSUB VSUB__t5 11.5481
Rw11 VSUB VSUB__t6 10.7445
Rw12 VSUB VSUB__t7 15.1057
Cw0 A2__t0 VSUB 7.0844e-16
Rfloat0 net_f0 0 1e15
.ends rppd_l
