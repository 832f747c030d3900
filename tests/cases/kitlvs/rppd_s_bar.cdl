* written directly, not generated: netlists/rppd_s.cdl with bar RRB3 shortened from l 5u to 4u, dummies kept
* ===========================================================================
* rppd_s_bar.cdl
* A netlist of rppd_s that differs beyond the listed dummy miss
* ===========================================================================
.subckt rppd_s A1 A2 B1 B2 VSUB
RRA0 A1 A_1 VSUB rppd w=1u l=5u
RRA1 A_1 A2 VSUB rppd w=1u l=5u
RRB0 B1 B_1 VSUB rppd w=1u l=5u
RRB1 B_1 B_2 VSUB rppd w=1u l=5u
RRB2 B_2 B_3 VSUB rppd w=1u l=5u
RRB3 B_3 B_4 VSUB rppd w=1u l=4u
RRB4 B_4 B_5 VSUB rppd w=1u l=5u
RRB5 B_5 B_6 VSUB rppd w=1u l=5u
RRB6 B_6 B_7 VSUB rppd w=1u l=5u
RRB7 B_7 B2 VSUB rppd w=1u l=5u
RRD0 VSUB VSUB VSUB rppd w=1u l=5u
RRD1 VSUB VSUB VSUB rppd w=1u l=5u
.ends
