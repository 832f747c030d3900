v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {npn: VBE(Q1) - VBE(Q8) of npn_s, npn_m, npn_l at equal currents against VT ln 8 (rows npn_dvbe_s/m/l)} -600 -320 0 0 0.5 0.5 {}
T {Q1 and Q8 of each size diode-connected, each fed ibias from VDD, emitters on ground. Cells, models, supply and temperature come from signoff.} -600 -280 0 0 0.3 0.3 {}
C {devices/vsource.sym} -500 -150 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -500 -180 0 0 {name=p_vdd sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -500 -120 0 0 {name=l_vdd lab=GND}
C {npn_cell.sym} 200 0 0 0 {name=x_s cell=npn_s}
C {devices/lab_pin.sym} 100 -30 0 0 {name=p_c1_s sig_type=std_logic lab=Q1_s}
C {devices/lab_pin.sym} 100 0 0 0 {name=p_b1_s sig_type=std_logic lab=Q1_s}
C {devices/gnd.sym} 100 30 0 0 {name=l_e1_s lab=GND}
C {devices/lab_pin.sym} 300 -30 0 1 {name=p_c8_s sig_type=std_logic lab=Q8_s}
C {devices/lab_pin.sym} 300 0 0 1 {name=p_b8_s sig_type=std_logic lab=Q8_s}
C {devices/gnd.sym} 300 30 0 0 {name=l_e8_s lab=GND}
C {devices/gnd.sym} 200 80 0 0 {name=l_sub_s lab=GND}
C {devices/isource.sym} 40 -150 0 0 {name=I1_s value=\{ibias\}}
C {devices/lab_pin.sym} 40 -180 0 0 {name=p_i1p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 40 -120 0 0 {name=p_i1m_s sig_type=std_logic lab=Q1_s}
C {devices/isource.sym} 360 -150 0 0 {name=I8_s value=\{ibias\}}
C {devices/lab_pin.sym} 360 -180 0 1 {name=p_i8p_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 -120 0 1 {name=p_i8m_s sig_type=std_logic lab=Q8_s}
C {npn_cell.sym} 900 0 0 0 {name=x_m cell=npn_m}
C {devices/lab_pin.sym} 800 -30 0 0 {name=p_c1_m sig_type=std_logic lab=Q1_m}
C {devices/lab_pin.sym} 800 0 0 0 {name=p_b1_m sig_type=std_logic lab=Q1_m}
C {devices/gnd.sym} 800 30 0 0 {name=l_e1_m lab=GND}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=p_c8_m sig_type=std_logic lab=Q8_m}
C {devices/lab_pin.sym} 1000 0 0 1 {name=p_b8_m sig_type=std_logic lab=Q8_m}
C {devices/gnd.sym} 1000 30 0 0 {name=l_e8_m lab=GND}
C {devices/gnd.sym} 900 80 0 0 {name=l_sub_m lab=GND}
C {devices/isource.sym} 740 -150 0 0 {name=I1_m value=\{ibias\}}
C {devices/lab_pin.sym} 740 -180 0 0 {name=p_i1p_m sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 -120 0 0 {name=p_i1m_m sig_type=std_logic lab=Q1_m}
C {devices/isource.sym} 1060 -150 0 0 {name=I8_m value=\{ibias\}}
C {devices/lab_pin.sym} 1060 -180 0 1 {name=p_i8p_m sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 -120 0 1 {name=p_i8m_m sig_type=std_logic lab=Q8_m}
C {npn_cell.sym} 1600 0 0 0 {name=x_l cell=npn_l}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=p_c1_l sig_type=std_logic lab=Q1_l}
C {devices/lab_pin.sym} 1500 0 0 0 {name=p_b1_l sig_type=std_logic lab=Q1_l}
C {devices/gnd.sym} 1500 30 0 0 {name=l_e1_l lab=GND}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=p_c8_l sig_type=std_logic lab=Q8_l}
C {devices/lab_pin.sym} 1700 0 0 1 {name=p_b8_l sig_type=std_logic lab=Q8_l}
C {devices/gnd.sym} 1700 30 0 0 {name=l_e8_l lab=GND}
C {devices/gnd.sym} 1600 80 0 0 {name=l_sub_l lab=GND}
C {devices/isource.sym} 1440 -150 0 0 {name=I1_l value=\{ibias\}}
C {devices/lab_pin.sym} 1440 -180 0 0 {name=p_i1p_l sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 -120 0 0 {name=p_i1m_l sig_type=std_logic lab=Q1_l}
C {devices/isource.sym} 1760 -150 0 0 {name=I8_l value=\{ibias\}}
C {devices/lab_pin.sym} 1760 -180 0 1 {name=p_i8p_l sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 -120 0 1 {name=p_i8m_l sig_type=std_logic lab=Q8_l}
C {devices/code_shown.sym} -600 300 0 0 {name=MEASURE only_toplevel=true value="
* Conditions
* - vdd: the corner's supply, from signoff's .param vdd. There is no default, so a run
*   without a corner stops on an undefined parameter. It only feeds the two sources.
* - ibias = 10 uA into each side of each size, the bandgap core's branch current at
*   27 degC: Q1 (one unit) and Q8 (eight units) diode-connected, collector and base on one
*   node, so each source feeds its side's collector and base current together.
* - Emitters and VSUB on ground: the cell's substrate ring and every dummy are on VSUB.
* - VT = k T / q at the run's temperature, from the B source BVT (temper is the circuit
*   temperature that signoff sets), with k / q = 8.617333262e-5 V/K.
* Figures
* - vtln8_mv: VT ln 8 at the run's temperature, in mV (53.785 mV at 27 degC).
* - dvbe_X_mv = V(Q1_X) - V(Q8_X), in mV, for size X (s, m, l). Positive: Q1, the single
*   unit at eight times the current density, has the larger VBE.
* - dvbe_err_X_pct = 100 (dvbe_X / (VT ln 8) - 1). The kit's model has nf = 1.018, so an
*   ideal layout reads about +2 % at 27 degC (doc/primitives/npn_cc.md).
.param ibias=10u
BVT VT 0 V=8.617333262e-5*(temper+273.15)
.control
set num_threads=1
save v(vt) v(q1_s) v(q8_s) v(q1_m) v(q8_m) v(q1_l) v(q8_l)
op
let vtln8_mv = 1e3*v(vt)*ln(8)
print vtln8_mv

* s
let dvbe_s_mv = 1e3*(v(q1_s) - v(q8_s))
let dvbe_err_s_pct = 100*(dvbe_s_mv/vtln8_mv - 1)
print dvbe_s_mv
print dvbe_err_s_pct

* m
let dvbe_m_mv = 1e3*(v(q1_m) - v(q8_m))
let dvbe_err_m_pct = 100*(dvbe_m_mv/vtln8_mv - 1)
print dvbe_m_mv
print dvbe_err_m_pct

* l
let dvbe_l_mv = 1e3*(v(q1_l) - v(q8_l))
let dvbe_err_l_pct = 100*(dvbe_l_mv/vtln8_mv - 1)
print dvbe_l_mv
print dvbe_err_l_pct
.endc
"}
