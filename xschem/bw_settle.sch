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
C {iopin.sym} -400 -190 0 0 {name=p4 lab=iref}
C {iopin.sym} -400 -160 0 0 {name=p5 lab=vb}
C {iopin.sym} -400 -130 0 0 {name=p6 lab=vb1}
C {iopin.sym} -400 -100 0 0 {name=p7 lab=vb2}
C {iopin.sym} -400 -70 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=vss}
C {iopin.sym} -400 -10 0 0 {name=p10 lab=replica}
C {iopin.sym} -400 20 0 0 {name=p11 lab=replica_e}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 0 0 0 {name=MPRD l=0.5u w=100u ng=10 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l12 lab=source_gate}
C {lab_pin.sym} 1160 30 0 1 {name=l13 lab=source_gate}
C {lab_pin.sym} 1160 0 0 1 {name=l14 lab=vdd}
T {own diode, so MPS is on within a few ns} 1080 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 0 0 0 {name=MPG l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1500 0 0 0 {name=l16 lab=hold}
C {lab_pin.sym} 1540 30 0 1 {name=l17 lab=source_gate}
C {lab_pin.sym} 1540 0 0 1 {name=l18 lab=vdd}
T {holds MPS off outside precharge} 1460 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MNR l=1u w=40u ng=4 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l19 lab=source_d}
C {lab_pin.sym} -20 240 0 0 {name=l20 lab=iref}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l22 lab=vss}
T {20 iref units, 1 mA} -60 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 240 0 0 {name=MNRS l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 210 0 1 {name=l23 lab=source_gate}
C {lab_pin.sym} 360 240 0 0 {name=l24 lab=hold}
C {lab_pin.sym} 400 270 0 1 {name=l25 lab=source_d}
C {lab_pin.sym} 400 240 0 1 {name=l26 lab=vss}
T {drain switch, on with hold} 320 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 240 0 0 {name=MNRX l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 210 0 1 {name=l27 lab=spare_gate}
C {lab_pin.sym} 740 240 0 0 {name=l28 lab=released}
C {lab_pin.sym} 780 270 0 1 {name=l29 lab=steer}
C {lab_pin.sym} 780 240 0 1 {name=l30 lab=vss}
T {keeps the units on after release, since their turn-off kicks iref} 700 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 240 0 0 {name=MNRE l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 210 0 1 {name=l31 lab=steer}
C {lab_pin.sym} 1120 240 0 0 {name=l32 lab=en}
C {lab_pin.sym} 1160 270 0 1 {name=l33 lab=source_d}
C {lab_pin.sym} 1160 240 0 1 {name=l34 lab=vss}
T {no current in power-down} 1080 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 240 0 0 {name=MPRX l=0.5u w=100u ng=10 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 210 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1500 240 0 0 {name=l36 lab=spare_gate}
C {lab_pin.sym} 1540 270 0 1 {name=l37 lab=spare_gate}
C {lab_pin.sym} 1540 240 0 1 {name=l38 lab=vdd}
T {dummy load near the MPRD level} 1460 295 0 0 0.2 0.2 {}
T {---------------- switches} -100 480 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPW1 l=0.4u w=800u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l39 lab=replica}
C {lab_pin.sym} -20 600 0 0 {name=l40 lab=switch_gate}
C {lab_pin.sym} 20 630 0 1 {name=l41 lab=vb1}
C {lab_pin.sym} 20 600 0 1 {name=l42 lab=replica}
T {about Rf1/10 at ss_cold} -60 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 600 0 0 {name=MPW2 l=0.4u w=1000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l43 lab=replica}
C {lab_pin.sym} 360 600 0 0 {name=l44 lab=switch_gate}
C {lab_pin.sym} 400 630 0 1 {name=l45 lab=vb2}
C {lab_pin.sym} 400 600 0 1 {name=l46 lab=replica}
T {about Rf2/10 at ss_cold} 320 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 600 0 0 {name=MNW1 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 570 0 1 {name=l47 lab=replica}
C {lab_pin.sym} 1500 600 0 0 {name=l48 lab=dummy_gate}
C {lab_pin.sym} 1540 630 0 1 {name=l49 lab=vb1}
C {lab_pin.sym} 1540 600 0 1 {name=l50 lab=vss}
T {charges Cf from 0 V, where the PMOS lacks drive} 1460 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 600 0 0 {name=MNW2 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 570 0 1 {name=l51 lab=replica}
C {lab_pin.sym} 1880 600 0 0 {name=l52 lab=dummy_gate}
C {lab_pin.sym} 1920 630 0 1 {name=l53 lab=vb2}
C {lab_pin.sym} 1920 600 0 1 {name=l54 lab=vss}
T {charges Cf from 0 V, where the PMOS lacks drive} 1840 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 600 0 0 {name=MPX1 l=0.4u w=270u ng=27 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 570 0 1 {name=l55 lab=vb1}
C {lab_pin.sym} 740 600 0 0 {name=l56 lab=dummy_gate}
C {lab_pin.sym} 780 630 0 1 {name=l57 lab=vb1}
C {lab_pin.sym} 780 600 0 1 {name=l58 lab=vb1}
T {a third of MPW1, own well} 700 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 600 0 0 {name=MPX2 l=0.4u w=330u ng=33 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 570 0 1 {name=l59 lab=vb2}
C {lab_pin.sym} 1120 600 0 0 {name=l60 lab=dummy_gate}
C {lab_pin.sym} 1160 630 0 1 {name=l61 lab=vb2}
C {lab_pin.sym} 1160 600 0 1 {name=l62 lab=vb2}
T {a third of MPW2, own well} 1080 655 0 0 0.2 0.2 {}
T {---------------- gate drive} -100 960 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1080 0 0 {name=MPA1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} -20 1080 0 0 {name=l64 lab=pre}
C {lab_pin.sym} 20 1110 0 1 {name=l65 lab=pre_n}
C {lab_pin.sym} 20 1080 0 1 {name=l66 lab=vdd}
T {precharge while enabled} -60 1135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 1080 0 0 {name=MPA2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1050 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 360 1080 0 0 {name=l68 lab=en}
C {lab_pin.sym} 400 1110 0 1 {name=l69 lab=pre_n}
C {lab_pin.sym} 400 1080 0 1 {name=l70 lab=vdd}
T {logic size} 320 1135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1080 0 0 {name=MNA1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1050 0 1 {name=l71 lab=pre_n}
C {lab_pin.sym} 740 1080 0 0 {name=l72 lab=pre}
C {lab_pin.sym} 780 1110 0 1 {name=l73 lab=nand_mid}
C {lab_pin.sym} 780 1080 0 1 {name=l74 lab=vss}
T {logic size} 700 1135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1080 0 0 {name=MNA2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1050 0 1 {name=l75 lab=nand_mid}
C {lab_pin.sym} 1120 1080 0 0 {name=l76 lab=en}
C {lab_pin.sym} 1160 1110 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1160 1080 0 1 {name=l78 lab=vss}
T {logic size} 1080 1135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 1080 0 0 {name=MPB l=0.4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1050 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1500 1080 0 0 {name=l80 lab=pre_n}
C {lab_pin.sym} 1540 1110 0 1 {name=l81 lab=pre_on}
C {lab_pin.sym} 1540 1080 0 1 {name=l82 lab=vdd}
T {drives the gate buffer} 1460 1135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1080 0 0 {name=MNB l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1050 0 1 {name=l83 lab=pre_on}
C {lab_pin.sym} 1880 1080 0 0 {name=l84 lab=pre_n}
C {lab_pin.sym} 1920 1110 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1920 1080 0 1 {name=l86 lab=vss}
T {drives the gate buffer} 1840 1135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1360 0 0 {name=MPC l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} -20 1360 0 0 {name=l88 lab=pre_on}
C {lab_pin.sym} 20 1390 0 1 {name=l89 lab=switch_gate}
C {lab_pin.sym} 20 1360 0 1 {name=l90 lab=vdd}
T {slow rise, charge returns to the replica} -60 1415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 1360 0 0 {name=MNC l=0.45u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1330 0 1 {name=l91 lab=switch_gate}
C {lab_pin.sym} 360 1360 0 0 {name=l92 lab=pre_on}
C {lab_pin.sym} 400 1390 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 400 1360 0 1 {name=l94 lab=vss}
T {fast turn-on} 320 1415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 1360 0 0 {name=MPD l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1330 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 740 1360 0 0 {name=l96 lab=pre_n}
C {lab_pin.sym} 780 1390 0 1 {name=l97 lab=dummy_gate}
C {lab_pin.sym} 780 1360 0 1 {name=l98 lab=vdd}
T {fast dummy release} 700 1415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1360 0 0 {name=MND l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1330 0 1 {name=l99 lab=dummy_gate}
C {lab_pin.sym} 1120 1360 0 0 {name=l100 lab=pre_n}
C {lab_pin.sym} 1160 1390 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1160 1360 0 1 {name=l102 lab=vss}
T {slow fall, tracks switch_gate} 1080 1415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 1360 0 0 {name=MPE l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1330 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1500 1360 0 0 {name=l104 lab=dummy_gate}
C {lab_pin.sym} 1540 1390 0 1 {name=l105 lab=released}
C {lab_pin.sym} 1540 1360 0 1 {name=l106 lab=vdd}
T {delay after the switches} 1460 1415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1360 0 0 {name=MNE l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1330 0 1 {name=l107 lab=released}
C {lab_pin.sym} 1880 1360 0 0 {name=l108 lab=dummy_gate}
C {lab_pin.sym} 1920 1390 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1920 1360 0 1 {name=l110 lab=vss}
T {delay after the switches} 1840 1415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1640 0 0 {name=MPK1 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1610 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} -20 1640 0 0 {name=l112 lab=released}
C {lab_pin.sym} 20 1670 0 1 {name=l113 lab=hold}
C {lab_pin.sym} 20 1640 0 1 {name=l114 lab=vdd}
T {turns the source on} -60 1695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 1640 0 0 {name=MNK1 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1610 0 1 {name=l115 lab=hold}
C {lab_pin.sym} 360 1640 0 0 {name=l116 lab=released}
C {lab_pin.sym} 400 1670 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 400 1640 0 1 {name=l118 lab=vss}
T {source off after the switches open} 320 1695 0 0 0.2 0.2 {}
T {---------------- wire loads} -100 1880 0 0 0.45 0.45 {}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l119 lab=pre}
C {lab_pin.sym} 0 2030 0 0 {name=l120 lab=vss}
T {3f wire load} -60 2055 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 380 2000 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 380 1970 0 0 {name=l121 lab=preb}
C {lab_pin.sym} 380 2030 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 2000 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 760 1970 0 0 {name=l123 lab=en}
C {lab_pin.sym} 760 2030 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 2000 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1140 1970 0 0 {name=l125 lab=iref}
C {lab_pin.sym} 1140 2030 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1520 2000 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 0 {name=l127 lab=vb}
C {lab_pin.sym} 1520 2030 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 2000 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1900 1970 0 0 {name=l129 lab=source_gate}
C {lab_pin.sym} 1900 2030 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2280 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 2250 0 0 {name=l131 lab=source_d}
C {lab_pin.sym} 0 2310 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 380 2280 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 380 2250 0 0 {name=l133 lab=spare_gate}
C {lab_pin.sym} 380 2310 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 2280 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 760 2250 0 0 {name=l135 lab=steer}
C {lab_pin.sym} 760 2310 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 2280 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1140 2250 0 0 {name=l137 lab=replica}
C {lab_pin.sym} 1140 2310 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1520 2280 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1520 2250 0 0 {name=l139 lab=pre_n}
C {lab_pin.sym} 1520 2310 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 2280 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1900 2250 0 0 {name=l141 lab=pre_on}
C {lab_pin.sym} 1900 2310 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2560 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 2530 0 0 {name=l143 lab=switch_gate}
C {lab_pin.sym} 0 2590 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 380 2560 0 0 {name=CW14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 380 2530 0 0 {name=l145 lab=dummy_gate}
C {lab_pin.sym} 380 2590 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 2560 0 0 {name=CW15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 760 2530 0 0 {name=l147 lab=released}
C {lab_pin.sym} 760 2590 0 0 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 2560 0 0 {name=CW16 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1140 2530 0 0 {name=l149 lab=hold}
C {lab_pin.sym} 1140 2590 0 0 {name=l150 lab=vss}
