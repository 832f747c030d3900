* ===========================================================================
* series.spice
* rppd_s written out: A 2 bars, B 8 bars in series
* ===========================================================================
* Magic's extracted form, written directly, not generated. Row D B B A B B B B A B B D, every
* bar l 5 um and w 1 um, so A is 10 squares and B is 40.
.subckt rppd_s A1 A2 B1 B2 VSUB
X0 VSUB__t0 VSUB__t1 VSUB__t2 rppd l=5u w=1u postsim=1
X1 B1__t0 net_b1 VSUB__t2 rppd l=5u w=1u postsim=1
X2 net_b1__t1 net_b2 VSUB__t2 rppd l=5u w=1u postsim=1
X3 A1__t0 net_a1 VSUB__t2 rppd l=5u w=1u postsim=1
X4 net_b2__t1 net_b3 VSUB__t2 rppd l=5u w=1u postsim=1
X5 net_b3__t1 net_b4 VSUB__t2 rppd l=5u w=1u postsim=1
X6 net_b4 net_b5 VSUB__t2 rppd l=5u w=1u postsim=1
X7 net_b5 net_b6 VSUB__t2 rppd l=5u w=1u postsim=1
X8 net_a1__t1 A2__t0 VSUB__t2 rppd l=5u w=1u postsim=1
X9 net_b6 net_b7 VSUB__t2 rppd l=5u w=1u postsim=1
X10 net_b7 B2__t0 VSUB__t2 rppd l=5u w=1u postsim=1
X11 VSUB__t3 VSUB__t4 VSUB__t2 rppd l=5u w=1u postsim=1
Rw0 A1 A1__t0 9.66298
Rw1 A2 A2__t0 9.66298
Rw2 B1 B1__t0 9.52516
Rw3 B2 B2__t0 9.52516
Rw4 net_a1 net_a1__t1 20.2802
Rw5 net_b1 net_b1__t1 19.5109
Rw6 net_b2 net_b2__t1 19.4978
Rw7 net_b3 net_b3__t1 19.5109
Rw8 VSUB VSUB__t0 21.489
Rw9 VSUB VSUB__t1 30.2113
Rw10 VSUB VSUB__t2 0.629655
Rw11 VSUB__t2 VSUB__t3 23.0961
Rw12 VSUB__t2 VSUB__t4 8.43716
Cw0 A1__t0 VSUB 3.5422e-16
Cw1 net_a1__t1 net_b2__t1 1.153e-16
Cw2 VSUB net_f0 9.0751e-16
Rfloat0 net_f0 0 1e15
.ends rppd_s
