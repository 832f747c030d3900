* ===========================================================================
* parallel.spice
* rppd_m written out: A 1 bar, B 3 segments of 2 bars
* ===========================================================================
* Magic's extracted form, written directly, not generated. Every bar l 5 um and w 1 um, so
* A is 5 squares and B is 3 x 5 / 2 = 7.5.
.subckt rppd_m A1 A2 B1 B2 VSUB
X0 VSUB__t0 VSUB__t1 VSUB__t2 rppd l=5u w=1u postsim=1
X1 B1__t0 net_b1 VSUB__t2 rppd l=5u w=1u postsim=1
X2 B1__t1 net_b1__t1 VSUB__t2 rppd l=5u w=1u postsim=1
X3 net_b2 net_b1__t2 VSUB__t2 rppd l=5u w=1u postsim=1
X4 A1__t0 A2__t0 VSUB__t2 rppd l=5u w=1u postsim=1
X5 net_b2__t1 net_b1__t3 VSUB__t2 rppd l=5u w=1u postsim=1
X6 net_b2__t2 B2__t0 VSUB__t2 rppd l=5u w=1u postsim=1
X7 net_b2__t3 B2__t1 VSUB__t2 rppd l=5u w=1u postsim=1
X8 VSUB__t3 VSUB__t4 VSUB__t2 rppd l=5u w=1u postsim=1
Rw0 A1 A1__t0 9.66298
Rw1 A2 A2__t0 9.66298
Rw2 B1 B1__t0 9.52516
Rw3 B1 B1__t1 9.52516
Rw4 B2 B2__t0 9.52516
Rw5 B2 B2__t1 9.52516
Rw6 net_b1 net_b1__t1 11.2704
Rw7 net_b1 net_b1__t2 19.5109
Rw8 net_b1__t2 net_b1__t3 11.2704
Rw9 net_b2 net_b2__t1 11.2704
Rw10 net_b2 net_b2__t2 19.4978
Rw11 net_b2__t2 net_b2__t3 11.2704
Rw12 VSUB VSUB__t0 21.489
Rw13 VSUB VSUB__t1 30.2113
Rw14 VSUB VSUB__t2 0.629655
Rw15 VSUB__t2 VSUB__t3 23.0961
Rw16 VSUB__t2 VSUB__t4 8.43716
Cw0 B1__t0 VSUB 3.0362e-16
Cw1 VSUB net_f0 6.4797e-16
Rfloat0 net_f0 0 1e15
.ends rppd_m
