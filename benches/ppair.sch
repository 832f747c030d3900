v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ppair: systematic input offset and drain capacitance of ppair_s, ppair_m, ppair_l and the two-row pairx_m} -600 -320 0 0 0.5 0.5 {}
T {vos = V(G1) - V(G2) at I(D1) = I(D2), in uV. cd1, cd2 in fF at the operating point. Cells, models and temperature come from signoff.} -600 -280 0 0 0.3 0.3 {}
C {devices/vsource.sym} -500 -150 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -500 -180 0 0 {name=p_vdd sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -500 -120 0 0 {name=l_vdd lab=GND}
C {devices/vsource.sym} -500 50 0 0 {name=VCMP value=\{vcmp\} savecurrent=false}
C {devices/lab_pin.sym} -500 20 0 0 {name=p_cmp sig_type=std_logic lab=CMP}
C {devices/gnd.sym} -500 80 0 0 {name=l_cmp lab=GND}
C {devices/vsource.sym} -500 250 0 0 {name=VCMN value=\{vdd/2\} savecurrent=false}
C {devices/lab_pin.sym} -500 220 0 0 {name=p_cmn sig_type=std_logic lab=CMN}
C {devices/gnd.sym} -500 280 0 0 {name=l_cmn lab=GND}
C {devices/vsource.sym} -500 450 0 0 {name=Vid value=0 savecurrent=false}
C {devices/lab_pin.sym} -500 420 0 0 {name=p_id sig_type=std_logic lab=ID}
C {devices/gnd.sym} -500 480 0 0 {name=l_id lab=GND}
C {devices/vcvs.sym} -250 50 0 0 {name=E1P value=0.5}
C {devices/lab_pin.sym} -250 20 0 1 {name=p_e1pp sig_type=std_logic lab=GP1}
C {devices/lab_pin.sym} -250 80 0 1 {name=p_e1pm sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} -290 30 0 0 {name=p_e1pcp sig_type=std_logic lab=ID}
C {devices/gnd.sym} -290 70 0 0 {name=l_e1p lab=GND}
C {devices/vcvs.sym} -250 250 0 0 {name=E2P value=-0.5}
C {devices/lab_pin.sym} -250 220 0 1 {name=p_e2pp sig_type=std_logic lab=GP2}
C {devices/lab_pin.sym} -250 280 0 1 {name=p_e2pm sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} -290 230 0 0 {name=p_e2pcp sig_type=std_logic lab=ID}
C {devices/gnd.sym} -290 270 0 0 {name=l_e2p lab=GND}
C {devices/vcvs.sym} -250 450 0 0 {name=E1N value=0.5}
C {devices/lab_pin.sym} -250 420 0 1 {name=p_e1np sig_type=std_logic lab=GN1}
C {devices/lab_pin.sym} -250 480 0 1 {name=p_e1nm sig_type=std_logic lab=CMN}
C {devices/lab_pin.sym} -290 430 0 0 {name=p_e1ncp sig_type=std_logic lab=ID}
C {devices/gnd.sym} -290 470 0 0 {name=l_e1n lab=GND}
C {devices/vcvs.sym} -250 650 0 0 {name=E2N value=-0.5}
C {devices/lab_pin.sym} -250 620 0 1 {name=p_e2np sig_type=std_logic lab=GN2}
C {devices/lab_pin.sym} -250 680 0 1 {name=p_e2nm sig_type=std_logic lab=CMN}
C {devices/lab_pin.sym} -290 630 0 0 {name=p_e2ncp sig_type=std_logic lab=ID}
C {devices/gnd.sym} -290 670 0 0 {name=l_e2n lab=GND}
C {ppair_cell.sym} 200 0 0 0 {name=x_s cell=ppair_s}
C {devices/lab_pin.sym} 100 0 0 0 {name=p_g1_s sig_type=std_logic lab=GP1}
C {devices/lab_pin.sym} 300 0 0 1 {name=p_g2_s sig_type=std_logic lab=GP2}
C {devices/lab_pin.sym} 160 80 0 0 {name=p_nw_s sig_type=std_logic lab=VDD}
N 200 80 200 120 {lab=S_s}
C {devices/lab_pin.sym} 200 80 0 1 {name=p_s_s sig_type=std_logic lab=S_s}
C {devices/isource.sym} 200 150 2 0 {name=IT_s value=\{itail\}}
C {devices/lab_pin.sym} 200 180 0 1 {name=p_it_s sig_type=std_logic lab=VDD}
N 160 -120 160 -80 {lab=D1_s}
C {devices/lab_pin.sym} 160 -80 0 0 {name=p_d1_s sig_type=std_logic lab=D1_s}
C {devices/vsource.sym} 160 -150 2 0 {name=VD1_s value=\{vfold\} savecurrent=false}
C {devices/gnd.sym} 160 -180 2 0 {name=l_vd1_s lab=GND}
N 240 -120 240 -80 {lab=D2_s}
C {devices/lab_pin.sym} 240 -80 0 1 {name=p_d2_s sig_type=std_logic lab=D2_s}
C {devices/vsource.sym} 240 -150 2 0 {name=VD2_s value=\{vfold\} savecurrent=false}
C {devices/gnd.sym} 240 -180 2 0 {name=l_vd2_s lab=GND}
C {ppair_cell.sym} 800 0 0 0 {name=x_m cell=ppair_m}
C {devices/lab_pin.sym} 700 0 0 0 {name=p_g1_m sig_type=std_logic lab=GP1}
C {devices/lab_pin.sym} 900 0 0 1 {name=p_g2_m sig_type=std_logic lab=GP2}
C {devices/lab_pin.sym} 760 80 0 0 {name=p_nw_m sig_type=std_logic lab=VDD}
N 800 80 800 120 {lab=S_m}
C {devices/lab_pin.sym} 800 80 0 1 {name=p_s_m sig_type=std_logic lab=S_m}
C {devices/isource.sym} 800 150 2 0 {name=IT_m value=\{itail\}}
C {devices/lab_pin.sym} 800 180 0 1 {name=p_it_m sig_type=std_logic lab=VDD}
N 760 -120 760 -80 {lab=D1_m}
C {devices/lab_pin.sym} 760 -80 0 0 {name=p_d1_m sig_type=std_logic lab=D1_m}
C {devices/vsource.sym} 760 -150 2 0 {name=VD1_m value=\{vfold\} savecurrent=false}
C {devices/gnd.sym} 760 -180 2 0 {name=l_vd1_m lab=GND}
N 840 -120 840 -80 {lab=D2_m}
C {devices/lab_pin.sym} 840 -80 0 1 {name=p_d2_m sig_type=std_logic lab=D2_m}
C {devices/vsource.sym} 840 -150 2 0 {name=VD2_m value=\{vfold\} savecurrent=false}
C {devices/gnd.sym} 840 -180 2 0 {name=l_vd2_m lab=GND}
C {ppair_cell.sym} 1400 0 0 0 {name=x_l cell=ppair_l}
C {devices/lab_pin.sym} 1300 0 0 0 {name=p_g1_l sig_type=std_logic lab=GP1}
C {devices/lab_pin.sym} 1500 0 0 1 {name=p_g2_l sig_type=std_logic lab=GP2}
C {devices/lab_pin.sym} 1360 80 0 0 {name=p_nw_l sig_type=std_logic lab=VDD}
N 1400 80 1400 120 {lab=S_l}
C {devices/lab_pin.sym} 1400 80 0 1 {name=p_s_l sig_type=std_logic lab=S_l}
C {devices/isource.sym} 1400 150 2 0 {name=IT_l value=\{itail\}}
C {devices/lab_pin.sym} 1400 180 0 1 {name=p_it_l sig_type=std_logic lab=VDD}
N 1360 -120 1360 -80 {lab=D1_l}
C {devices/lab_pin.sym} 1360 -80 0 0 {name=p_d1_l sig_type=std_logic lab=D1_l}
C {devices/vsource.sym} 1360 -150 2 0 {name=VD1_l value=\{vfold\} savecurrent=false}
C {devices/gnd.sym} 1360 -180 2 0 {name=l_vd1_l lab=GND}
N 1440 -120 1440 -80 {lab=D2_l}
C {devices/lab_pin.sym} 1440 -80 0 1 {name=p_d2_l sig_type=std_logic lab=D2_l}
C {devices/vsource.sym} 1440 -150 2 0 {name=VD2_l value=\{vfold\} savecurrent=false}
C {devices/gnd.sym} 1440 -180 2 0 {name=l_vd2_l lab=GND}
C {pair_cell.sym} 2000 0 0 0 {name=x_xm cell=pairx_m}
C {devices/lab_pin.sym} 1900 0 0 0 {name=p_g1_xm sig_type=std_logic lab=GN1}
C {devices/lab_pin.sym} 2100 0 0 1 {name=p_g2_xm sig_type=std_logic lab=GN2}
C {devices/gnd.sym} 1960 80 0 0 {name=l_sub_xm lab=GND}
N 2000 80 2000 120 {lab=S_xm}
C {devices/lab_pin.sym} 2000 80 0 1 {name=p_s_xm sig_type=std_logic lab=S_xm}
C {devices/isource.sym} 2000 150 0 0 {name=IT_xm value=\{itail\}}
C {devices/gnd.sym} 2000 180 0 0 {name=l_it_xm lab=GND}
N 1960 -120 1960 -80 {lab=D1_xm}
C {devices/lab_pin.sym} 1960 -80 0 0 {name=p_d1_xm sig_type=std_logic lab=D1_xm}
C {devices/vsource.sym} 1960 -150 0 0 {name=VD1_xm value=\{vfold\} savecurrent=false}
C {devices/lab_pin.sym} 1960 -180 0 0 {name=p_vd1_xm sig_type=std_logic lab=VDD}
N 2040 -120 2040 -80 {lab=D2_xm}
C {devices/lab_pin.sym} 2040 -80 0 1 {name=p_d2_xm sig_type=std_logic lab=D2_xm}
C {devices/vsource.sym} 2040 -150 0 0 {name=VD2_xm value=\{vfold\} savecurrent=false}
C {devices/lab_pin.sym} 2040 -180 0 1 {name=p_vd2_xm sig_type=std_logic lab=VDD}
C {devices/code_shown.sym} -600 800 0 0 {name=MEASURE only_toplevel=true value="
* Conditions
* - vdd: the corner's supply, from signoff's .param vdd. There is no default, so a run
*   without a corner stops on an undefined parameter instead of running at 3.3 V.
* - itail = 20 uA a pair, as the amplifier's tails take from 10 uA ZTAT copies. For the
*   PMOS cells IT flows from VDD into S, for pairx_m from S to ground.
* - PMOS cells: gates at vcmp = 0.7 V (CMP), because the amplifier's inputs sit at VBE,
*   about 0.52 V hot to 0.87 V cold. Both drains are held vfold above ground by VD1 and
*   VD2, which are also the ammeters. The folding nodes of a PMOS-input folded cascode
*   sit about 0.5 V over VSUB. VNW on VDD, so the n-well ring is the pair's bulk and the
*   substrate is ground.
* - pairx_m: the pair bench's conditions. Gates at vdd/2 (CMN), drains held at
*   vdd - vfold, VSUB on ground.
* - Equal drain voltages keep channel-length modulation out of the offset.
* Offset
* - vos = V(G1) - V(G2) at which I(D1) = I(D2), in uV, for all four cells. For pairx_m a
*   positive vos means side A (D1, G1) is the weaker device and needs more gate drive.
*   A PMOS turns on as its gate falls, so for the PMOS cells a positive vos means side A
*   is the stronger device.
* - The crossing is interpolated inside a 100 uV step, with reltol=1e-5 as in the pair
*   bench.
* - The +-20 mV sweep is 200 times the rows' limit and about 9 sigma of ppair_s's
*   mismatch. An offset beyond it leaves the measure empty, and the run fails instead
*   of printing a number.
* Drain capacitance
* - cd1 and cd2, in fF: the small-signal capacitance of D1 and of D2 at the operating
*   point (Vid = 0), from -Im I / (2 pi f) of the holding source with 1 V ac in it alone,
*   at 1 MHz. Junctions, gate overlaps and wiring all count.
* - cd_mismatch = 100 (cd1 - cd2) / mean, in %. In the one-row ppair_s and ppair_m, D1
*   has the end columns and the dummies' drains, so it carries more than D2. In the
*   two-row ppair_l and pairx_m each drain has them in one row, and the rows of these
*   two cells limit the mismatch to +-2 %.
.options reltol=1e-5
.param itail=20u vfold=0.5 vcmp=0.7
.control
set num_threads=1
save i(vd1_s) i(vd2_s) i(vd1_m) i(vd2_m) i(vd1_l) i(vd2_l) i(vd1_xm) i(vd2_xm)

* offset
dc vid -20m 20m 100u
meas dc vid_s when i(vd1_s)=i(vd2_s)
meas dc vid_m when i(vd1_m)=i(vd2_m)
meas dc vid_l when i(vd1_l)=i(vd2_l)
meas dc vid_xm when i(vd1_xm)=i(vd2_xm)
let vos_s_uv = vid_s*1e6
let vos_m_uv = vid_m*1e6
let vos_l_uv = vid_l*1e6
let vos_xm_uv = vid_xm*1e6
print vos_s_uv
print vos_m_uv
print vos_l_uv
print vos_xm_uv

* D1 driven
alter @vd1_s[acmag]=1
alter @vd1_m[acmag]=1
alter @vd1_l[acmag]=1
alter @vd1_xm[acmag]=1
ac lin 1 1meg 1meg
set d1plot = $curplot
let cd1_s_ff = -imag(i(vd1_s))/(2*pi*1e6)*1e15
let cd1_m_ff = -imag(i(vd1_m))/(2*pi*1e6)*1e15
let cd1_l_ff = -imag(i(vd1_l))/(2*pi*1e6)*1e15
let cd1_xm_ff = -imag(i(vd1_xm))/(2*pi*1e6)*1e15

* D2 driven
alter @vd1_s[acmag]=0
alter @vd1_m[acmag]=0
alter @vd1_l[acmag]=0
alter @vd1_xm[acmag]=0
alter @vd2_s[acmag]=1
alter @vd2_m[acmag]=1
alter @vd2_l[acmag]=1
alter @vd2_xm[acmag]=1
ac lin 1 1meg 1meg
let cd2_s_ff = -imag(i(vd2_s))/(2*pi*1e6)*1e15
let cd2_m_ff = -imag(i(vd2_m))/(2*pi*1e6)*1e15
let cd2_l_ff = -imag(i(vd2_l))/(2*pi*1e6)*1e15
let cd2_xm_ff = -imag(i(vd2_xm))/(2*pi*1e6)*1e15

* summary: each ac run made its own plot, so D1's figures are copied from the first
let cd1_s_ff = \{$d1plot\}.cd1_s_ff
let cd1_m_ff = \{$d1plot\}.cd1_m_ff
let cd1_l_ff = \{$d1plot\}.cd1_l_ff
let cd1_xm_ff = \{$d1plot\}.cd1_xm_ff
let cd_mismatch_s_pct = 200*(cd1_s_ff - cd2_s_ff)/(cd1_s_ff + cd2_s_ff)
let cd_mismatch_m_pct = 200*(cd1_m_ff - cd2_m_ff)/(cd1_m_ff + cd2_m_ff)
let cd_mismatch_l_pct = 200*(cd1_l_ff - cd2_l_ff)/(cd1_l_ff + cd2_l_ff)
let cd_mismatch_xm_pct = 200*(cd1_xm_ff - cd2_xm_ff)/(cd1_xm_ff + cd2_xm_ff)
print cd1_s_ff
print cd2_s_ff
print cd_mismatch_s_pct
print cd1_m_ff
print cd2_m_ff
print cd_mismatch_m_pct
print cd1_l_ff
print cd2_l_ff
print cd_mismatch_l_pct
print cd1_xm_ff
print cd2_xm_ff
print cd_mismatch_xm_pct
.endc
"}
