v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bw_settle.sch  precharge driver for the bias nodes
============================================================} -400 -460 0 0 0.5 0.5 {}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=pre}
C {iopin.sym} -400 -250 0 0 {name=p2 lab=preb}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -190 0 0 {name=p4 lab=vb}
C {iopin.sym} -400 -160 0 0 {name=p5 lab=vb1}
C {iopin.sym} -400 -130 0 0 {name=p6 lab=vb2}
C {iopin.sym} -400 -100 0 0 {name=p7 lab=vbp}
C {iopin.sym} -400 -70 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=vss}
T {---------------- replica driver} -100 -120 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPS l=0.5u w=200u ng=20 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=source_gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=replica}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {10 Qref feed units, 4 mA} -60 55 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 380 0 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=replica}
C {lab_pin.sym} 360 0 0 0 {name=l6 lab=replica}
C {lab_pin.sym} 400 30 0 1 {name=l7 lab=replica_e}
C {lab_pin.sym} 400 0 0 1 {name=l8 lab=vss}
T {replica of Q2, 0.4 mA per Nx} 320 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 0 0 0 {name=RER w=20u l=0.716u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -30 0 0 {name=l9 lab=replica_e}
C {lab_pin.sym} 760 30 0 0 {name=l10 lab=vss}
T {13 ohm, 2 Vt as Q2} 700 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 0 0 0 {name=MNT l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 1 {name=l11 lab=vbp}
C {lab_pin.sym} 1120 0 0 0 {name=l12 lab=hold}
C {lab_pin.sym} 1160 30 0 1 {name=l13 lab=source_gate}
C {lab_pin.sym} 1160 0 0 1 {name=l14 lab=vss}
T {source gate follows vbp} 1080 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 0 0 0 {name=MPT l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l15 lab=vbp}
C {lab_pin.sym} 1500 0 0 0 {name=l16 lab=hold_n}
C {lab_pin.sym} 1540 30 0 1 {name=l17 lab=source_gate}
C {lab_pin.sym} 1540 0 0 1 {name=l18 lab=vdd}
T {pass gate, upper range} 1460 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 0 0 0 {name=MPG l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1880 0 0 0 {name=l20 lab=hold}
C {lab_pin.sym} 1920 30 0 1 {name=l21 lab=source_gate}
C {lab_pin.sym} 1920 0 0 1 {name=l22 lab=vdd}
T {weak, source fades out in 50 ns} 1840 55 0 0 0.2 0.2 {}
T {---------------- switches} -100 360 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MPW1 l=0.4u w=800u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l23 lab=replica}
C {lab_pin.sym} -20 480 0 0 {name=l24 lab=switch_gate}
C {lab_pin.sym} 20 510 0 1 {name=l25 lab=vb1}
C {lab_pin.sym} 20 480 0 1 {name=l26 lab=replica}
T {about Rf1/10 at ss_cold} -60 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 480 0 0 {name=MPW2 l=0.4u w=1000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 450 0 1 {name=l27 lab=replica}
C {lab_pin.sym} 360 480 0 0 {name=l28 lab=switch_gate}
C {lab_pin.sym} 400 510 0 1 {name=l29 lab=vb2}
C {lab_pin.sym} 400 480 0 1 {name=l30 lab=replica}
T {about Rf2/10 at ss_cold} 320 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 480 0 0 {name=MPX1 l=0.4u w=270u ng=27 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 450 0 1 {name=l31 lab=vb1}
C {lab_pin.sym} 740 480 0 0 {name=l32 lab=dummy_gate}
C {lab_pin.sym} 780 510 0 1 {name=l33 lab=vb1}
C {lab_pin.sym} 780 480 0 1 {name=l34 lab=vb1}
T {a third of MPW1, own well} 700 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 480 0 0 {name=MPX2 l=0.4u w=330u ng=33 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 450 0 1 {name=l35 lab=vb2}
C {lab_pin.sym} 1120 480 0 0 {name=l36 lab=dummy_gate}
C {lab_pin.sym} 1160 510 0 1 {name=l37 lab=vb2}
C {lab_pin.sym} 1160 480 0 1 {name=l38 lab=vb2}
T {a third of MPW2, own well} 1080 535 0 0 0.2 0.2 {}
T {---------------- gate drive} -100 840 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MPA1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l40 lab=pre}
C {lab_pin.sym} 20 990 0 1 {name=l41 lab=pre_n}
C {lab_pin.sym} 20 960 0 1 {name=l42 lab=vdd}
T {precharge while enabled} -60 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 960 0 0 {name=MPA2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 930 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 360 960 0 0 {name=l44 lab=en}
C {lab_pin.sym} 400 990 0 1 {name=l45 lab=pre_n}
C {lab_pin.sym} 400 960 0 1 {name=l46 lab=vdd}
T {logic size} 320 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 960 0 0 {name=MNA1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 930 0 1 {name=l47 lab=pre_n}
C {lab_pin.sym} 740 960 0 0 {name=l48 lab=pre}
C {lab_pin.sym} 780 990 0 1 {name=l49 lab=nand_mid}
C {lab_pin.sym} 780 960 0 1 {name=l50 lab=vss}
T {logic size} 700 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 960 0 0 {name=MNA2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 930 0 1 {name=l51 lab=nand_mid}
C {lab_pin.sym} 1120 960 0 0 {name=l52 lab=en}
C {lab_pin.sym} 1160 990 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1160 960 0 1 {name=l54 lab=vss}
T {logic size} 1080 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 960 0 0 {name=MPB l=0.4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 930 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1500 960 0 0 {name=l56 lab=pre_n}
C {lab_pin.sym} 1540 990 0 1 {name=l57 lab=pre_on}
C {lab_pin.sym} 1540 960 0 1 {name=l58 lab=vdd}
T {drives the gate buffer} 1460 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 960 0 0 {name=MNB l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 930 0 1 {name=l59 lab=pre_on}
C {lab_pin.sym} 1880 960 0 0 {name=l60 lab=pre_n}
C {lab_pin.sym} 1920 990 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1920 960 0 1 {name=l62 lab=vss}
T {drives the gate buffer} 1840 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1240 0 0 {name=MPC l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1210 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} -20 1240 0 0 {name=l64 lab=pre_on}
C {lab_pin.sym} 20 1270 0 1 {name=l65 lab=switch_gate}
C {lab_pin.sym} 20 1240 0 1 {name=l66 lab=vdd}
T {slow rise, charge returns to the replica} -60 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 1240 0 0 {name=MNC l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1210 0 1 {name=l67 lab=switch_gate}
C {lab_pin.sym} 360 1240 0 0 {name=l68 lab=pre_on}
C {lab_pin.sym} 400 1270 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 400 1240 0 1 {name=l70 lab=vss}
T {fast turn-on} 320 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 1240 0 0 {name=MPD l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1210 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 740 1240 0 0 {name=l72 lab=pre_n}
C {lab_pin.sym} 780 1270 0 1 {name=l73 lab=dummy_gate}
C {lab_pin.sym} 780 1240 0 1 {name=l74 lab=vdd}
T {fast dummy release} 700 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1240 0 0 {name=MND l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1210 0 1 {name=l75 lab=dummy_gate}
C {lab_pin.sym} 1120 1240 0 0 {name=l76 lab=pre_n}
C {lab_pin.sym} 1160 1270 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1160 1240 0 1 {name=l78 lab=vss}
T {slow fall, tracks switch_gate} 1080 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 1240 0 0 {name=MPE l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1210 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1500 1240 0 0 {name=l80 lab=dummy_gate}
C {lab_pin.sym} 1540 1270 0 1 {name=l81 lab=released}
C {lab_pin.sym} 1540 1240 0 1 {name=l82 lab=vdd}
T {delay after the switches} 1460 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1240 0 0 {name=MNE l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1210 0 1 {name=l83 lab=released}
C {lab_pin.sym} 1880 1240 0 0 {name=l84 lab=dummy_gate}
C {lab_pin.sym} 1920 1270 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1920 1240 0 1 {name=l86 lab=vss}
T {delay after the switches} 1840 1295 0 0 0.2 0.2 {}
T {---------------- pass-gate control} -100 1600 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 2000 0 0 {name=MPK1 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1970 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1500 2000 0 0 {name=l128 lab=released}
C {lab_pin.sym} 1540 2030 0 1 {name=l129 lab=hold}
C {lab_pin.sym} 1540 2000 0 1 {name=l130 lab=vdd}
T {fast edge, pass gate opens on release} 1460 2055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2280 0 0 {name=MNK1 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2250 0 1 {name=l135 lab=hold}
C {lab_pin.sym} -20 2280 0 0 {name=l136 lab=released}
C {lab_pin.sym} 20 2310 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 20 2280 0 1 {name=l138 lab=vss}
T {fast edge} -60 2335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 2280 0 0 {name=MPL l=0.4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2250 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 740 2280 0 0 {name=l144 lab=hold}
C {lab_pin.sym} 780 2310 0 1 {name=l145 lab=hold_n}
C {lab_pin.sym} 780 2280 0 1 {name=l146 lab=vdd}
T {fast edge} 700 2335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 2280 0 0 {name=MNL l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2250 0 1 {name=l147 lab=hold_n}
C {lab_pin.sym} 1120 2280 0 0 {name=l148 lab=hold}
C {lab_pin.sym} 1160 2310 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1160 2280 0 1 {name=l150 lab=vss}
T {fast edge} 1080 2335 0 0 0.2 0.2 {}
T {---------------- wire loads} -100 2640 0 0 0.45 0.45 {}
C {sg13g2_pr/cap_cpara.sym} 0 2760 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 2730 0 0 {name=l151 lab=pre}
C {lab_pin.sym} 0 2790 0 0 {name=l152 lab=vss}
T {3f wire load} -60 2815 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 380 2760 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 380 2730 0 0 {name=l153 lab=preb}
C {lab_pin.sym} 380 2790 0 0 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 2760 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 760 2730 0 0 {name=l155 lab=en}
C {lab_pin.sym} 760 2790 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 2760 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1140 2730 0 0 {name=l157 lab=vb}
C {lab_pin.sym} 1140 2790 0 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1520 2760 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1520 2730 0 0 {name=l159 lab=vbp}
C {lab_pin.sym} 1520 2790 0 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 2760 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1900 2730 0 0 {name=l161 lab=source_gate}
C {lab_pin.sym} 1900 2790 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3040 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 3010 0 0 {name=l163 lab=replica}
C {lab_pin.sym} 0 3070 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 380 3040 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 380 3010 0 0 {name=l165 lab=pre_n}
C {lab_pin.sym} 380 3070 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 3040 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 760 3010 0 0 {name=l167 lab=pre_on}
C {lab_pin.sym} 760 3070 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 3040 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1140 3010 0 0 {name=l169 lab=switch_gate}
C {lab_pin.sym} 1140 3070 0 0 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1520 3040 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1520 3010 0 0 {name=l171 lab=dummy_gate}
C {lab_pin.sym} 1520 3070 0 0 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 3040 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1900 3010 0 0 {name=l173 lab=released}
C {lab_pin.sym} 1900 3070 0 0 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 3320 0 0 {name=CW16 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1140 3290 0 0 {name=l181 lab=hold}
C {lab_pin.sym} 1140 3350 0 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1520 3320 0 0 {name=CW17 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1520 3290 0 0 {name=l183 lab=hold_n}
C {lab_pin.sym} 1520 3350 0 0 {name=l184 lab=vss}
