v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pair: systematic input offset (rows pair_vos_s/m/l) and drain capacitance of pair_s, pair_m, pair_l} -600 -320 0 0 0.5 0.5 {}
T {vos = V(G1) - V(G2) at I(D1) = I(D2), in uV. cd1, cd2 in fF at the operating point. Cells, models and temperature come from signoff.} -600 -280 0 0 0.3 0.3 {}
C {devices/vsource.sym} -500 -150 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -500 -180 0 0 {name=p_vdd sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -500 -120 0 0 {name=l_vdd lab=GND}
C {devices/vsource.sym} -500 50 0 0 {name=VCM value=\{vdd/2\} savecurrent=false}
C {devices/lab_pin.sym} -500 20 0 0 {name=p_cm sig_type=std_logic lab=CM}
C {devices/gnd.sym} -500 80 0 0 {name=l_cm lab=GND}
C {devices/vsource.sym} -500 250 0 0 {name=Vid value=0 savecurrent=false}
C {devices/lab_pin.sym} -500 220 0 0 {name=p_id sig_type=std_logic lab=ID}
C {devices/gnd.sym} -500 280 0 0 {name=l_id lab=GND}
C {devices/vcvs.sym} -250 50 0 0 {name=E1 value=0.5}
C {devices/lab_pin.sym} -250 20 0 1 {name=p_e1p sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} -250 80 0 1 {name=p_e1m sig_type=std_logic lab=CM}
C {devices/lab_pin.sym} -290 30 0 0 {name=p_e1cp sig_type=std_logic lab=ID}
C {devices/gnd.sym} -290 70 0 0 {name=l_e1 lab=GND}
C {devices/vcvs.sym} -250 250 0 0 {name=E2 value=-0.5}
C {devices/lab_pin.sym} -250 220 0 1 {name=p_e2p sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} -250 280 0 1 {name=p_e2m sig_type=std_logic lab=CM}
C {devices/lab_pin.sym} -290 230 0 0 {name=p_e2cp sig_type=std_logic lab=ID}
C {devices/gnd.sym} -290 270 0 0 {name=l_e2 lab=GND}
C {pair_cell.sym} 200 0 0 0 {name=x_s cell=pair_s}
C {devices/lab_pin.sym} 100 0 0 0 {name=p_g1_s sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 300 0 0 1 {name=p_g2_s sig_type=std_logic lab=G2}
C {devices/gnd.sym} 160 80 0 0 {name=l_sub_s lab=GND}
N 200 80 200 120 {lab=S_s}
C {devices/lab_pin.sym} 200 80 0 1 {name=p_s_s sig_type=std_logic lab=S_s}
C {devices/isource.sym} 200 150 0 0 {name=IT_s value=\{itail\}}
C {devices/gnd.sym} 200 180 0 0 {name=l_it_s lab=GND}
N 160 -120 160 -80 {lab=D1_s}
C {devices/lab_pin.sym} 160 -80 0 0 {name=p_d1_s sig_type=std_logic lab=D1_s}
N 240 -120 240 -80 {lab=D2_s}
C {devices/lab_pin.sym} 240 -80 0 1 {name=p_d2_s sig_type=std_logic lab=D2_s}
C {devices/vsource.sym} 160 -150 0 0 {name=VD1_s value=\{vfold\} savecurrent=false}
C {devices/vsource.sym} 240 -150 0 0 {name=VD2_s value=\{vfold\} savecurrent=false}
C {devices/lab_pin.sym} 160 -180 0 0 {name=p_vd1_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -180 0 1 {name=p_vd2_s sig_type=std_logic lab=VDD}
C {pair_cell.sym} 800 0 0 0 {name=x_m cell=pair_m}
C {devices/lab_pin.sym} 700 0 0 0 {name=p_g1_m sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 900 0 0 1 {name=p_g2_m sig_type=std_logic lab=G2}
C {devices/gnd.sym} 760 80 0 0 {name=l_sub_m lab=GND}
N 800 80 800 120 {lab=S_m}
C {devices/lab_pin.sym} 800 80 0 1 {name=p_s_m sig_type=std_logic lab=S_m}
C {devices/isource.sym} 800 150 0 0 {name=IT_m value=\{itail\}}
C {devices/gnd.sym} 800 180 0 0 {name=l_it_m lab=GND}
N 760 -120 760 -80 {lab=D1_m}
C {devices/lab_pin.sym} 760 -80 0 0 {name=p_d1_m sig_type=std_logic lab=D1_m}
N 840 -120 840 -80 {lab=D2_m}
C {devices/lab_pin.sym} 840 -80 0 1 {name=p_d2_m sig_type=std_logic lab=D2_m}
C {devices/vsource.sym} 760 -150 0 0 {name=VD1_m value=\{vfold\} savecurrent=false}
C {devices/vsource.sym} 840 -150 0 0 {name=VD2_m value=\{vfold\} savecurrent=false}
C {devices/lab_pin.sym} 760 -180 0 0 {name=p_vd1_m sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 -180 0 1 {name=p_vd2_m sig_type=std_logic lab=VDD}
C {pair_cell.sym} 1400 0 0 0 {name=x_l cell=pair_l}
C {devices/lab_pin.sym} 1300 0 0 0 {name=p_g1_l sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1500 0 0 1 {name=p_g2_l sig_type=std_logic lab=G2}
C {devices/gnd.sym} 1360 80 0 0 {name=l_sub_l lab=GND}
N 1400 80 1400 120 {lab=S_l}
C {devices/lab_pin.sym} 1400 80 0 1 {name=p_s_l sig_type=std_logic lab=S_l}
C {devices/isource.sym} 1400 150 0 0 {name=IT_l value=\{itail\}}
C {devices/gnd.sym} 1400 180 0 0 {name=l_it_l lab=GND}
N 1360 -120 1360 -80 {lab=D1_l}
C {devices/lab_pin.sym} 1360 -80 0 0 {name=p_d1_l sig_type=std_logic lab=D1_l}
N 1440 -120 1440 -80 {lab=D2_l}
C {devices/lab_pin.sym} 1440 -80 0 1 {name=p_d2_l sig_type=std_logic lab=D2_l}
C {devices/vsource.sym} 1360 -150 0 0 {name=VD1_l value=\{vfold\} savecurrent=false}
C {devices/vsource.sym} 1440 -150 0 0 {name=VD2_l value=\{vfold\} savecurrent=false}
C {devices/lab_pin.sym} 1360 -180 0 0 {name=p_vd1_l sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 -180 0 1 {name=p_vd2_l sig_type=std_logic lab=VDD}
C {devices/code_shown.sym} -600 400 0 0 {name=MEASURE only_toplevel=true value="
* Conditions
* - vdd: the corner's supply, from signoff's .param vdd. There is no default, so a run
*   without a corner stops on an undefined parameter instead of running at 3.3 V.
* - itail = 20 uA a pair, as the amplifier's tails take from 10 uA ZTAT copies. All three
*   sizes sit in moderate inversion (gm/Id 11 to 14 at tt), where source-side IR drop
*   and gradients show fully as offset.
* - Gates at vdd/2 (VCM) for tail headroom at 3.0 V and drain headroom at 3.6 V.
* - Both drains held at vdd - vfold by VD1 and VD2, which are also the ammeters. The
*   folding nodes of the folded cascode sit about 0.5 V under VDD, and equal drain
*   voltages keep channel-length modulation out of the figure.
* - VSUB on ground: the cell's substrate ring is the pair's bulk.
* Offset
* - vos = V(G1) - V(G2) at which I(D1) = I(D2), in uV. A positive vos means side A
*   (D1, G1) is the weaker device and needs more gate drive.
* - The crossing is interpolated inside a 100 uV step. At 1 mV steps the figure moved
*   by 4 nV, at 100 uV by under 0.1 nV. reltol=1e-5 because at the default 1e-3 a 5 mV
*   step left 1 uV of solver residue in the current difference at balance.
* - The +-20 mV sweep is 200 times the row's limit. An offset beyond it leaves the
*   measure empty, and the run fails instead of printing a number.
* Drain capacitance
* - cd1 and cd2, in fF: the small-signal capacitance of D1 and of D2 at the operating
*   point (Vid = 0), from -Im I / (2 pi f) of the holding source with 1 V ac in it alone,
*   at 1 MHz, far below every pole. Junctions, gate overlaps and wiring all count.
* - cd_mismatch = 100 (cd1 - cd2) / mean, in %. The row ends on D1 columns and the
*   dummies' drains sit on D1, so D1 carries more than D2. No row limits these.
.options reltol=1e-5
.param itail=20u vfold=0.5
.control
set num_threads=1
save i(vd1_s) i(vd2_s) i(vd1_m) i(vd2_m) i(vd1_l) i(vd2_l)

* offset
dc vid -20m 20m 100u
meas dc vid_s when i(vd1_s)=i(vd2_s)
meas dc vid_m when i(vd1_m)=i(vd2_m)
meas dc vid_l when i(vd1_l)=i(vd2_l)
let vos_s_uv = vid_s*1e6
let vos_m_uv = vid_m*1e6
let vos_l_uv = vid_l*1e6
print vos_s_uv
print vos_m_uv
print vos_l_uv

* D1 driven
alter @vd1_s[acmag]=1
alter @vd1_m[acmag]=1
alter @vd1_l[acmag]=1
ac lin 1 1meg 1meg
set d1plot = $curplot
let cd1_s_ff = -imag(i(vd1_s))/(2*pi*1e6)*1e15
let cd1_m_ff = -imag(i(vd1_m))/(2*pi*1e6)*1e15
let cd1_l_ff = -imag(i(vd1_l))/(2*pi*1e6)*1e15

* D2 driven
alter @vd1_s[acmag]=0
alter @vd1_m[acmag]=0
alter @vd1_l[acmag]=0
alter @vd2_s[acmag]=1
alter @vd2_m[acmag]=1
alter @vd2_l[acmag]=1
ac lin 1 1meg 1meg
let cd2_s_ff = -imag(i(vd2_s))/(2*pi*1e6)*1e15
let cd2_m_ff = -imag(i(vd2_m))/(2*pi*1e6)*1e15
let cd2_l_ff = -imag(i(vd2_l))/(2*pi*1e6)*1e15

* summary: each ac run made its own plot, so D1's figures are copied from the first
let cd1_s_ff = \{$d1plot\}.cd1_s_ff
let cd1_m_ff = \{$d1plot\}.cd1_m_ff
let cd1_l_ff = \{$d1plot\}.cd1_l_ff
let cd_mismatch_s_pct = 200*(cd1_s_ff - cd2_s_ff)/(cd1_s_ff + cd2_s_ff)
let cd_mismatch_m_pct = 200*(cd1_m_ff - cd2_m_ff)/(cd1_m_ff + cd2_m_ff)
let cd_mismatch_l_pct = 200*(cd1_l_ff - cd2_l_ff)/(cd1_l_ff + cd2_l_ff)
print cd1_s_ff
print cd2_s_ff
print cd_mismatch_s_pct
print cd1_m_ff
print cd2_m_ff
print cd_mismatch_m_pct
print cd1_l_ff
print cd2_l_ff
print cd_mismatch_l_pct
.endc
"}
