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
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 0 0 0 {name=MPRD l=0.5u w=130u ng=13 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l12 lab=source_gate}
C {lab_pin.sym} 1160 30 0 1 {name=l13 lab=source_gate}
C {lab_pin.sym} 1160 0 0 1 {name=l14 lab=vdd}
T {MPS at 3.85 x feed, replica tracks Qref} 1080 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 0 0 0 {name=MPG l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1500 0 0 0 {name=l16 lab=hold}
C {lab_pin.sym} 1540 30 0 1 {name=l17 lab=source_gate}
C {lab_pin.sym} 1540 0 0 1 {name=l18 lab=vdd}
T {holds MPS off outside precharge} 1460 55 0 0 0.2 0.2 {}
T {---------------- feed from iref} -100 360 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MNR l=1u w=40u ng=4 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l19 lab=source_d}
C {lab_pin.sym} -20 480 0 0 {name=l20 lab=feed_gate}
C {lab_pin.sym} 20 510 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l22 lab=vss}
T {20 iref units, 1 mA} -60 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 480 0 0 {name=MNRS l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 450 0 1 {name=l23 lab=source_gate}
C {lab_pin.sym} 360 480 0 0 {name=l24 lab=hold}
C {lab_pin.sym} 400 510 0 1 {name=l25 lab=source_d}
C {lab_pin.sym} 400 480 0 1 {name=l26 lab=vss}
T {20 x MNS1, same drain as the x8 units} 320 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 480 0 0 {name=MPF l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 450 0 1 {name=l27 lab=iref}
C {lab_pin.sym} 740 480 0 0 {name=l28 lab=feed_cut}
C {lab_pin.sym} 780 510 0 1 {name=l29 lab=feed_gate}
C {lab_pin.sym} 780 480 0 1 {name=l30 lab=iref}
T {isolates the feed gate after release} 700 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 480 0 0 {name=MPFI l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 450 0 1 {name=l31 lab=iref}
C {lab_pin.sym} 1120 480 0 0 {name=l32 lab=feed_late}
C {lab_pin.sym} 1160 510 0 1 {name=l33 lab=iref}
C {lab_pin.sym} 1160 480 0 1 {name=l34 lab=iref}
T {half MPF, takes back its charge on iref} 1080 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 480 0 0 {name=MPFG l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 450 0 1 {name=l35 lab=feed_gate}
C {lab_pin.sym} 1500 480 0 0 {name=l36 lab=feed_late}
C {lab_pin.sym} 1540 510 0 1 {name=l37 lab=feed_gate}
C {lab_pin.sym} 1540 480 0 1 {name=l38 lab=feed_gate}
T {half MPF, on the feed gate} 1460 535 0 0 0.2 0.2 {}
T {---------------- feed cut} -100 840 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MPL1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l40 lab=en}
C {lab_pin.sym} 20 990 0 1 {name=l41 lab=feed_keep}
C {lab_pin.sym} 20 960 0 1 {name=l42 lab=vdd}
T {logic size} -60 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 960 0 0 {name=MPL2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 930 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 360 960 0 0 {name=l44 lab=released}
C {lab_pin.sym} 400 990 0 1 {name=l45 lab=feed_keep}
C {lab_pin.sym} 400 960 0 1 {name=l46 lab=vdd}
T {logic size} 320 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 960 0 0 {name=MPL5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 930 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 740 960 0 0 {name=l48 lab=pre_n}
C {lab_pin.sym} 780 990 0 1 {name=l49 lab=feed_keep}
C {lab_pin.sym} 780 960 0 1 {name=l50 lab=vdd}
T {source on with pre_n} 700 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 960 0 0 {name=MNL1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 930 0 1 {name=l51 lab=feed_keep}
C {lab_pin.sym} 1120 960 0 0 {name=l52 lab=en}
C {lab_pin.sym} 1160 990 0 1 {name=l53 lab=keep_mid}
C {lab_pin.sym} 1160 960 0 1 {name=l54 lab=vss}
T {three in series} 1080 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 960 0 0 {name=MNL2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 930 0 1 {name=l55 lab=keep_mid}
C {lab_pin.sym} 1500 960 0 0 {name=l56 lab=released}
C {lab_pin.sym} 1540 990 0 1 {name=l57 lab=keep_low}
C {lab_pin.sym} 1540 960 0 1 {name=l58 lab=vss}
T {cut after the switches open} 1460 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 960 0 0 {name=MNL5 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 930 0 1 {name=l59 lab=keep_low}
C {lab_pin.sym} 1880 960 0 0 {name=l60 lab=pre_n}
C {lab_pin.sym} 1920 990 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1920 960 0 1 {name=l62 lab=vss}
T {three in series} 1840 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1240 0 0 {name=MPL3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1210 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} -20 1240 0 0 {name=l64 lab=feed_keep}
C {lab_pin.sym} 20 1270 0 1 {name=l65 lab=feed_cut}
C {lab_pin.sym} 20 1240 0 1 {name=l66 lab=vdd}
T {5 ns rise spreads the charge of MPF} -60 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 1240 0 0 {name=MNL3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1210 0 1 {name=l67 lab=feed_cut}
C {lab_pin.sym} 360 1240 0 0 {name=l68 lab=feed_keep}
C {lab_pin.sym} 400 1270 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 400 1240 0 1 {name=l70 lab=vss}
T {logic size} 320 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 1240 0 0 {name=MPL4 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1210 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 740 1240 0 0 {name=l72 lab=feed_cut}
C {lab_pin.sym} 780 1270 0 1 {name=l73 lab=feed_late}
C {lab_pin.sym} 780 1240 0 1 {name=l74 lab=vdd}
T {dummies after MPF} 700 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1240 0 0 {name=MNL4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1210 0 1 {name=l75 lab=feed_late}
C {lab_pin.sym} 1120 1240 0 0 {name=l76 lab=feed_cut}
C {lab_pin.sym} 1160 1270 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1160 1240 0 1 {name=l78 lab=vss}
T {dummies after MPF} 1080 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 1240 0 0 {name=MPK1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1210 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1500 1240 0 0 {name=l80 lab=feed_late}
C {lab_pin.sym} 1540 1270 0 1 {name=l81 lab=hold_n}
C {lab_pin.sym} 1540 1240 0 1 {name=l82 lab=vdd}
T {logic size} 1460 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1240 0 0 {name=MPK2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1210 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1880 1240 0 0 {name=l84 lab=en}
C {lab_pin.sym} 1920 1270 0 1 {name=l85 lab=hold_n}
C {lab_pin.sym} 1920 1240 0 1 {name=l86 lab=vdd}
T {logic size} 1840 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1520 0 0 {name=MNK1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1490 0 1 {name=l87 lab=hold_n}
C {lab_pin.sym} -20 1520 0 0 {name=l88 lab=feed_late}
C {lab_pin.sym} 20 1550 0 1 {name=l89 lab=hold_mid}
C {lab_pin.sym} 20 1520 0 1 {name=l90 lab=vss}
T {drain cut after MPF opens} -60 1575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 1520 0 0 {name=MNK2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1490 0 1 {name=l91 lab=hold_mid}
C {lab_pin.sym} 360 1520 0 0 {name=l92 lab=en}
C {lab_pin.sym} 400 1550 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 400 1520 0 1 {name=l94 lab=vss}
T {no source in power-down} 320 1575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 1520 0 0 {name=MPK3 l=0.4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1490 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 740 1520 0 0 {name=l96 lab=hold_n}
C {lab_pin.sym} 780 1550 0 1 {name=l97 lab=hold}
C {lab_pin.sym} 780 1520 0 1 {name=l98 lab=vdd}
T {drives MNRS} 700 1575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1520 0 0 {name=MNK3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1490 0 1 {name=l99 lab=hold}
C {lab_pin.sym} 1120 1520 0 0 {name=l100 lab=hold_n}
C {lab_pin.sym} 1160 1550 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1160 1520 0 1 {name=l102 lab=vss}
T {drives MNRS} 1080 1575 0 0 0.2 0.2 {}
T {---------------- switches} -100 1880 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MPW1 l=0.4u w=800u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l103 lab=replica}
C {lab_pin.sym} -20 2000 0 0 {name=l104 lab=switch_gate}
C {lab_pin.sym} 20 2030 0 1 {name=l105 lab=vb1}
C {lab_pin.sym} 20 2000 0 1 {name=l106 lab=replica}
T {about Rf1/10 at ss_cold} -60 2055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 2000 0 0 {name=MPW2 l=0.4u w=1000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1970 0 1 {name=l107 lab=replica}
C {lab_pin.sym} 360 2000 0 0 {name=l108 lab=switch_gate}
C {lab_pin.sym} 400 2030 0 1 {name=l109 lab=vb2}
C {lab_pin.sym} 400 2000 0 1 {name=l110 lab=replica}
T {about Rf2/10 at ss_cold} 320 2055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 2000 0 0 {name=MPX1 l=0.4u w=270u ng=27 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1970 0 1 {name=l111 lab=vb1}
C {lab_pin.sym} 740 2000 0 0 {name=l112 lab=dummy_gate}
C {lab_pin.sym} 780 2030 0 1 {name=l113 lab=vb1}
C {lab_pin.sym} 780 2000 0 1 {name=l114 lab=vb1}
T {a third of MPW1, own well} 700 2055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 2000 0 0 {name=MPX2 l=0.4u w=330u ng=33 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1970 0 1 {name=l115 lab=vb2}
C {lab_pin.sym} 1120 2000 0 0 {name=l116 lab=dummy_gate}
C {lab_pin.sym} 1160 2030 0 1 {name=l117 lab=vb2}
C {lab_pin.sym} 1160 2000 0 1 {name=l118 lab=vb2}
T {a third of MPW2, own well} 1080 2055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 2000 0 0 {name=MNW1 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1970 0 1 {name=l119 lab=replica}
C {lab_pin.sym} 1500 2000 0 0 {name=l120 lab=boost_gate}
C {lab_pin.sym} 1540 2030 0 1 {name=l121 lab=vb1}
C {lab_pin.sym} 1540 2000 0 1 {name=l122 lab=vss}
T {bulk charge of Cf1, boosted gate} 1460 2055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 2000 0 0 {name=MNW2 l=0.45u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1970 0 1 {name=l123 lab=replica}
C {lab_pin.sym} 1880 2000 0 0 {name=l124 lab=boost_gate}
C {lab_pin.sym} 1920 2030 0 1 {name=l125 lab=vb2}
C {lab_pin.sym} 1920 2000 0 1 {name=l126 lab=vss}
T {bulk charge of Cf2, boosted gate} 1840 2055 0 0 0.2 0.2 {}
T {---------------- gate drive} -100 2360 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2480 0 0 {name=MPA1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2450 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} -20 2480 0 0 {name=l128 lab=pre}
C {lab_pin.sym} 20 2510 0 1 {name=l129 lab=pre_n}
C {lab_pin.sym} 20 2480 0 1 {name=l130 lab=vdd}
T {precharge while enabled} -60 2535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 2480 0 0 {name=MPA2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 2450 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 360 2480 0 0 {name=l132 lab=en}
C {lab_pin.sym} 400 2510 0 1 {name=l133 lab=pre_n}
C {lab_pin.sym} 400 2480 0 1 {name=l134 lab=vdd}
T {logic size} 320 2535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 2480 0 0 {name=MNA1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2450 0 1 {name=l135 lab=pre_n}
C {lab_pin.sym} 740 2480 0 0 {name=l136 lab=pre}
C {lab_pin.sym} 780 2510 0 1 {name=l137 lab=nand_mid}
C {lab_pin.sym} 780 2480 0 1 {name=l138 lab=vss}
T {logic size} 700 2535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 2480 0 0 {name=MNA2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2450 0 1 {name=l139 lab=nand_mid}
C {lab_pin.sym} 1120 2480 0 0 {name=l140 lab=en}
C {lab_pin.sym} 1160 2510 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1160 2480 0 1 {name=l142 lab=vss}
T {logic size} 1080 2535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 2480 0 0 {name=MPB l=0.4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 2450 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1500 2480 0 0 {name=l144 lab=pre_n}
C {lab_pin.sym} 1540 2510 0 1 {name=l145 lab=pre_on}
C {lab_pin.sym} 1540 2480 0 1 {name=l146 lab=vdd}
T {drives the gate buffer} 1460 2535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 2480 0 0 {name=MNB l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 2450 0 1 {name=l147 lab=pre_on}
C {lab_pin.sym} 1880 2480 0 0 {name=l148 lab=pre_n}
C {lab_pin.sym} 1920 2510 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1920 2480 0 1 {name=l150 lab=vss}
T {drives the gate buffer} 1840 2535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2760 0 0 {name=MPC l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2730 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} -20 2760 0 0 {name=l152 lab=pre_on}
C {lab_pin.sym} 20 2790 0 1 {name=l153 lab=switch_gate}
C {lab_pin.sym} 20 2760 0 1 {name=l154 lab=vdd}
T {slow rise, charge returns to the replica} -60 2815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 2760 0 0 {name=MNC l=0.45u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 2730 0 1 {name=l155 lab=switch_gate}
C {lab_pin.sym} 360 2760 0 0 {name=l156 lab=pre_on}
C {lab_pin.sym} 400 2790 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 400 2760 0 1 {name=l158 lab=vss}
T {fast turn-on} 320 2815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 2760 0 0 {name=MPD l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2730 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 740 2760 0 0 {name=l160 lab=pre_n}
C {lab_pin.sym} 780 2790 0 1 {name=l161 lab=dummy_gate}
C {lab_pin.sym} 780 2760 0 1 {name=l162 lab=vdd}
T {fast dummy release} 700 2815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 2760 0 0 {name=MND l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2730 0 1 {name=l163 lab=dummy_gate}
C {lab_pin.sym} 1120 2760 0 0 {name=l164 lab=pre_n}
C {lab_pin.sym} 1160 2790 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 1160 2760 0 1 {name=l166 lab=vss}
T {slow fall, tracks switch_gate} 1080 2815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 2760 0 0 {name=MPE l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 2730 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1500 2760 0 0 {name=l168 lab=dummy_gate}
C {lab_pin.sym} 1540 2790 0 1 {name=l169 lab=released}
C {lab_pin.sym} 1540 2760 0 1 {name=l170 lab=vdd}
T {delay after the switches} 1460 2815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 2760 0 0 {name=MNE l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 2730 0 1 {name=l171 lab=released}
C {lab_pin.sym} 1880 2760 0 0 {name=l172 lab=dummy_gate}
C {lab_pin.sym} 1920 2790 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 1920 2760 0 1 {name=l174 lab=vss}
T {delay after the switches} 1840 2815 0 0 0.2 0.2 {}
T {---------------- bulk timer} -100 3120 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3240 0 0 {name=MPT l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3210 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} -20 3240 0 0 {name=l176 lab=pre_n}
C {lab_pin.sym} 20 3270 0 1 {name=l177 lab=timer_r}
C {lab_pin.sym} 20 3240 0 1 {name=l178 lab=vdd}
T {starts the timer} -60 3295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 3240 0 0 {name=RT w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 3210 0 0 {name=l179 lab=timer_r}
C {lab_pin.sym} 380 3270 0 0 {name=l180 lab=bulk_timer}
T {21 kohm} 320 3295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 3240 0 0 {name=CT model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 760 3210 0 0 {name=l181 lab=bulk_timer}
C {lab_pin.sym} 760 3270 0 0 {name=l182 lab=vss}
T {0.5 pF, bulk 11 ns at tt, 18 ns at ss} 700 3295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 3240 0 0 {name=MNT l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 3210 0 1 {name=l183 lab=bulk_timer}
C {lab_pin.sym} 1120 3240 0 0 {name=l184 lab=pre_n}
C {lab_pin.sym} 1160 3270 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 1160 3240 0 1 {name=l186 lab=vss}
T {resets the timer} 1080 3295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 3240 0 0 {name=MPN1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 3210 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1500 3240 0 0 {name=l188 lab=pre_n}
C {lab_pin.sym} 1540 3270 0 1 {name=l189 lab=bulk_mid}
C {lab_pin.sym} 1540 3240 0 1 {name=l190 lab=vdd}
T {logic size} 1460 3295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 3240 0 0 {name=MPN2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 3210 0 1 {name=l191 lab=bulk_mid}
C {lab_pin.sym} 1880 3240 0 0 {name=l192 lab=bulk_timer}
C {lab_pin.sym} 1920 3270 0 1 {name=l193 lab=bulk}
C {lab_pin.sym} 1920 3240 0 1 {name=l194 lab=vdd}
T {logic size} 1840 3295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3520 0 0 {name=MNN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3490 0 1 {name=l195 lab=bulk}
C {lab_pin.sym} -20 3520 0 0 {name=l196 lab=pre_n}
C {lab_pin.sym} 20 3550 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 20 3520 0 1 {name=l198 lab=vss}
T {logic size} -60 3575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 3520 0 0 {name=MNN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 3490 0 1 {name=l199 lab=bulk}
C {lab_pin.sym} 360 3520 0 0 {name=l200 lab=bulk_timer}
C {lab_pin.sym} 400 3550 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 400 3520 0 1 {name=l202 lab=vss}
T {ends the bulk charge} 320 3575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 3520 0 0 {name=MPI1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 3490 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 740 3520 0 0 {name=l204 lab=bulk}
C {lab_pin.sym} 780 3550 0 1 {name=l205 lab=bulk_n}
C {lab_pin.sym} 780 3520 0 1 {name=l206 lab=vdd}
T {logic size} 700 3575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 3520 0 0 {name=MNI1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 3490 0 1 {name=l207 lab=bulk_n}
C {lab_pin.sym} 1120 3520 0 0 {name=l208 lab=bulk}
C {lab_pin.sym} 1160 3550 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1160 3520 0 1 {name=l210 lab=vss}
T {logic size} 1080 3575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 3520 0 0 {name=MPI2 l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 3490 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1500 3520 0 0 {name=l212 lab=bulk_n}
C {lab_pin.sym} 1540 3550 0 1 {name=l213 lab=boost_bottom}
C {lab_pin.sym} 1540 3520 0 1 {name=l214 lab=vdd}
T {lifts CB in 1 ns} 1460 3575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 3520 0 0 {name=MNI2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 3490 0 1 {name=l215 lab=boost_bottom}
C {lab_pin.sym} 1880 3520 0 0 {name=l216 lab=bulk_n}
C {lab_pin.sym} 1920 3550 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1920 3520 0 1 {name=l218 lab=vss}
T {lifts CB in 1 ns} 1840 3575 0 0 0.2 0.2 {}
T {---------------- gate boost} -100 3880 0 0 0.45 0.45 {}
C {sg13g2_pr/cap_cmim.sym} 0 4000 0 0 {name=CB model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3970 0 0 {name=l219 lab=boost_top}
C {lab_pin.sym} 0 4030 0 0 {name=l220 lab=boost_bottom}
T {2.6 pF, 9 x the switch gates} -60 4055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 4000 0 0 {name=MPBT l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 3970 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 360 4000 0 0 {name=l222 lab=boost_gate}
C {lab_pin.sym} 400 4030 0 1 {name=l223 lab=boost_top}
C {lab_pin.sym} 400 4000 0 1 {name=l224 lab=boost_top}
T {charges CB to vdd, well on CB} 320 4055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 4000 0 0 {name=MPBX l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 3970 0 1 {name=l225 lab=boost_top}
C {lab_pin.sym} 740 4000 0 0 {name=l226 lab=bulk_n}
C {lab_pin.sym} 780 4030 0 1 {name=l227 lab=boost_gate}
C {lab_pin.sym} 780 4000 0 1 {name=l228 lab=boost_top}
T {passes 2 vdd to the switches} 700 4055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 4000 0 0 {name=MNBG l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 3970 0 1 {name=l229 lab=boost_gate}
C {lab_pin.sym} 1120 4000 0 0 {name=l230 lab=bulk_n}
C {lab_pin.sym} 1160 4030 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1160 4000 0 1 {name=l232 lab=vss}
T {ends the boost, 3.1 V drain at ff} 1080 4055 0 0 0.2 0.2 {}
T {---------------- wire loads} -100 4360 0 0 0.45 0.45 {}
C {sg13g2_pr/cap_cpara.sym} 0 4480 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 4450 0 0 {name=l233 lab=pre}
C {lab_pin.sym} 0 4510 0 0 {name=l234 lab=vss}
T {3f wire load} -60 4535 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 380 4480 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 380 4450 0 0 {name=l235 lab=preb}
C {lab_pin.sym} 380 4510 0 0 {name=l236 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 4480 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 760 4450 0 0 {name=l237 lab=en}
C {lab_pin.sym} 760 4510 0 0 {name=l238 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 4480 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1140 4450 0 0 {name=l239 lab=iref}
C {lab_pin.sym} 1140 4510 0 0 {name=l240 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1520 4480 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1520 4450 0 0 {name=l241 lab=vb}
C {lab_pin.sym} 1520 4510 0 0 {name=l242 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 4480 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1900 4450 0 0 {name=l243 lab=source_gate}
C {lab_pin.sym} 1900 4510 0 0 {name=l244 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 4760 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 4730 0 0 {name=l245 lab=source_d}
C {lab_pin.sym} 0 4790 0 0 {name=l246 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 380 4760 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 380 4730 0 0 {name=l247 lab=replica}
C {lab_pin.sym} 380 4790 0 0 {name=l248 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 4760 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 760 4730 0 0 {name=l249 lab=pre_n}
C {lab_pin.sym} 760 4790 0 0 {name=l250 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 4760 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1140 4730 0 0 {name=l251 lab=pre_on}
C {lab_pin.sym} 1140 4790 0 0 {name=l252 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1520 4760 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1520 4730 0 0 {name=l253 lab=switch_gate}
C {lab_pin.sym} 1520 4790 0 0 {name=l254 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 4760 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1900 4730 0 0 {name=l255 lab=dummy_gate}
C {lab_pin.sym} 1900 4790 0 0 {name=l256 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 5040 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 5010 0 0 {name=l257 lab=released}
C {lab_pin.sym} 0 5070 0 0 {name=l258 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 380 5040 0 0 {name=CW14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 380 5010 0 0 {name=l259 lab=hold}
C {lab_pin.sym} 380 5070 0 0 {name=l260 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 5040 0 0 {name=CW15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 760 5010 0 0 {name=l261 lab=feed_gate}
C {lab_pin.sym} 760 5070 0 0 {name=l262 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 5040 0 0 {name=CW16 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1140 5010 0 0 {name=l263 lab=feed_keep}
C {lab_pin.sym} 1140 5070 0 0 {name=l264 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1520 5040 0 0 {name=CW17 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1520 5010 0 0 {name=l265 lab=feed_cut}
C {lab_pin.sym} 1520 5070 0 0 {name=l266 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 5040 0 0 {name=CW18 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1900 5010 0 0 {name=l267 lab=feed_late}
C {lab_pin.sym} 1900 5070 0 0 {name=l268 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 5320 0 0 {name=CW19 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 5290 0 0 {name=l269 lab=hold_n}
C {lab_pin.sym} 0 5350 0 0 {name=l270 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 380 5320 0 0 {name=CW20 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 380 5290 0 0 {name=l271 lab=keep_mid}
C {lab_pin.sym} 380 5350 0 0 {name=l272 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 5320 0 0 {name=CW21 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 760 5290 0 0 {name=l273 lab=keep_low}
C {lab_pin.sym} 760 5350 0 0 {name=l274 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 5320 0 0 {name=CW22 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1140 5290 0 0 {name=l275 lab=hold_mid}
C {lab_pin.sym} 1140 5350 0 0 {name=l276 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1520 5320 0 0 {name=CW23 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1520 5290 0 0 {name=l277 lab=nand_mid}
C {lab_pin.sym} 1520 5350 0 0 {name=l278 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 5320 0 0 {name=CW24 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1900 5290 0 0 {name=l279 lab=timer_r}
C {lab_pin.sym} 1900 5350 0 0 {name=l280 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 5600 0 0 {name=CW25 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 5570 0 0 {name=l281 lab=bulk_timer}
C {lab_pin.sym} 0 5630 0 0 {name=l282 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 380 5600 0 0 {name=CW26 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 380 5570 0 0 {name=l283 lab=bulk_mid}
C {lab_pin.sym} 380 5630 0 0 {name=l284 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 5600 0 0 {name=CW27 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 760 5570 0 0 {name=l285 lab=bulk}
C {lab_pin.sym} 760 5630 0 0 {name=l286 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 5600 0 0 {name=CW28 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1140 5570 0 0 {name=l287 lab=bulk_n}
C {lab_pin.sym} 1140 5630 0 0 {name=l288 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1520 5600 0 0 {name=CW29 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1520 5570 0 0 {name=l289 lab=boost_bottom}
C {lab_pin.sym} 1520 5630 0 0 {name=l290 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 5600 0 0 {name=CW30 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1900 5570 0 0 {name=l291 lab=boost_top}
C {lab_pin.sym} 1900 5630 0 0 {name=l292 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 5880 0 0 {name=CW31 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 5850 0 0 {name=l293 lab=boost_gate}
C {lab_pin.sym} 0 5910 0 0 {name=l294 lab=vss}
