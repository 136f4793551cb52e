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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPS1 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=source_gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=replica}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {Qref feed unit, 10 repeated for matching} -60 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 0 0 0 {name=MPS2 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 360 0 0 0 {name=l6 lab=source_gate}
C {lab_pin.sym} 400 30 0 1 {name=l7 lab=replica}
C {lab_pin.sym} 400 0 0 1 {name=l8 lab=vdd}
T {source unit} 320 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 0 0 0 {name=MPS3 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l10 lab=source_gate}
C {lab_pin.sym} 780 30 0 1 {name=l11 lab=replica}
C {lab_pin.sym} 780 0 0 1 {name=l12 lab=vdd}
T {source unit} 700 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 0 0 0 {name=MPS4 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l14 lab=source_gate}
C {lab_pin.sym} 1160 30 0 1 {name=l15 lab=replica}
C {lab_pin.sym} 1160 0 0 1 {name=l16 lab=vdd}
T {source unit} 1080 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 0 0 0 {name=MPS5 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1500 0 0 0 {name=l18 lab=source_gate}
C {lab_pin.sym} 1540 30 0 1 {name=l19 lab=replica}
C {lab_pin.sym} 1540 0 0 1 {name=l20 lab=vdd}
T {source unit} 1460 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 0 0 0 {name=MPS6 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1880 0 0 0 {name=l22 lab=source_gate}
C {lab_pin.sym} 1920 30 0 1 {name=l23 lab=replica}
C {lab_pin.sym} 1920 0 0 1 {name=l24 lab=vdd}
T {source unit} 1840 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 280 0 0 {name=MPS7 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 280 0 0 {name=l26 lab=source_gate}
C {lab_pin.sym} 20 310 0 1 {name=l27 lab=replica}
C {lab_pin.sym} 20 280 0 1 {name=l28 lab=vdd}
T {source unit} -60 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 280 0 0 {name=MPS8 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 250 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 360 280 0 0 {name=l30 lab=source_gate}
C {lab_pin.sym} 400 310 0 1 {name=l31 lab=replica}
C {lab_pin.sym} 400 280 0 1 {name=l32 lab=vdd}
T {source unit} 320 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 280 0 0 {name=MPS9 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 250 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 740 280 0 0 {name=l34 lab=source_gate}
C {lab_pin.sym} 780 310 0 1 {name=l35 lab=replica}
C {lab_pin.sym} 780 280 0 1 {name=l36 lab=vdd}
T {source unit} 700 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 280 0 0 {name=MPS10 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 250 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1120 280 0 0 {name=l38 lab=source_gate}
C {lab_pin.sym} 1160 310 0 1 {name=l39 lab=replica}
C {lab_pin.sym} 1160 280 0 1 {name=l40 lab=vdd}
T {source unit} 1080 335 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1520 280 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 1540 250 0 1 {name=l41 lab=replica}
C {lab_pin.sym} 1500 280 0 0 {name=l42 lab=replica}
C {lab_pin.sym} 1540 310 0 1 {name=l43 lab=replica_e}
C {lab_pin.sym} 1540 280 0 1 {name=l44 lab=vss}
T {replica of Q2, 0.4 mA per Nx, 2 x 5 as Q2} 1460 335 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 280 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 1920 250 0 1 {name=l45 lab=replica}
C {lab_pin.sym} 1880 280 0 0 {name=l46 lab=replica}
C {lab_pin.sym} 1920 310 0 1 {name=l47 lab=replica_e}
C {lab_pin.sym} 1920 280 0 1 {name=l48 lab=vss}
T {replica of Q2} 1840 335 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 560 0 0 {name=RER w=20u l=0.716u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 530 0 0 {name=l49 lab=replica_e}
C {lab_pin.sym} 0 590 0 0 {name=l50 lab=vss}
T {13 ohm, 2 Vt as Q2} -60 615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 560 0 0 {name=MPRD1 l=0.5u w=32u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 530 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 360 560 0 0 {name=l52 lab=source_gate}
C {lab_pin.sym} 400 590 0 1 {name=l53 lab=source_gate}
C {lab_pin.sym} 400 560 0 1 {name=l54 lab=vdd}
T {4 x 3 fingers: MPS at 15.6 x feed, tracks Qref} 320 615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 560 0 0 {name=MPRD2 l=0.5u w=32u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 530 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 740 560 0 0 {name=l56 lab=source_gate}
C {lab_pin.sym} 780 590 0 1 {name=l57 lab=source_gate}
C {lab_pin.sym} 780 560 0 1 {name=l58 lab=vdd}
T {reference unit} 700 615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 560 0 0 {name=MPRD3 l=0.5u w=32u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 530 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1120 560 0 0 {name=l60 lab=source_gate}
C {lab_pin.sym} 1160 590 0 1 {name=l61 lab=source_gate}
C {lab_pin.sym} 1160 560 0 1 {name=l62 lab=vdd}
T {reference unit} 1080 615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 560 0 0 {name=MPRD4 l=0.5u w=32u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 530 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1500 560 0 0 {name=l64 lab=source_gate}
C {lab_pin.sym} 1540 590 0 1 {name=l65 lab=source_gate}
C {lab_pin.sym} 1540 560 0 1 {name=l66 lab=vdd}
T {reference unit} 1460 615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 560 0 0 {name=MPG l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 530 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1880 560 0 0 {name=l68 lab=hold}
C {lab_pin.sym} 1920 590 0 1 {name=l69 lab=source_gate}
C {lab_pin.sym} 1920 560 0 1 {name=l70 lab=vdd}
T {holds MPS off outside precharge} 1840 615 0 0 0.2 0.2 {}
T {---------------- feed from iref} -100 920 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MNR1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l71 lab=source_d}
C {lab_pin.sym} -20 1040 0 0 {name=l72 lab=feed_gate}
C {lab_pin.sym} 20 1070 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l74 lab=vss}
T {quarter iref unit, 20 repeated, 250 uA: small kick on iref} -60 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 1040 0 0 {name=MNR2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1010 0 1 {name=l75 lab=source_d}
C {lab_pin.sym} 360 1040 0 0 {name=l76 lab=feed_gate}
C {lab_pin.sym} 400 1070 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 400 1040 0 1 {name=l78 lab=vss}
T {quarter iref unit} 320 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1040 0 0 {name=MNR3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1010 0 1 {name=l79 lab=source_d}
C {lab_pin.sym} 740 1040 0 0 {name=l80 lab=feed_gate}
C {lab_pin.sym} 780 1070 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 780 1040 0 1 {name=l82 lab=vss}
T {quarter iref unit} 700 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1040 0 0 {name=MNR4 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1010 0 1 {name=l83 lab=source_d}
C {lab_pin.sym} 1120 1040 0 0 {name=l84 lab=feed_gate}
C {lab_pin.sym} 1160 1070 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1160 1040 0 1 {name=l86 lab=vss}
T {quarter iref unit} 1080 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 1040 0 0 {name=MNR5 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1010 0 1 {name=l87 lab=source_d}
C {lab_pin.sym} 1500 1040 0 0 {name=l88 lab=feed_gate}
C {lab_pin.sym} 1540 1070 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1540 1040 0 1 {name=l90 lab=vss}
T {quarter iref unit} 1460 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1040 0 0 {name=MNR6 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1010 0 1 {name=l91 lab=source_d}
C {lab_pin.sym} 1880 1040 0 0 {name=l92 lab=feed_gate}
C {lab_pin.sym} 1920 1070 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1920 1040 0 1 {name=l94 lab=vss}
T {quarter iref unit} 1840 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=MNR7 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l95 lab=source_d}
C {lab_pin.sym} -20 1320 0 0 {name=l96 lab=feed_gate}
C {lab_pin.sym} 20 1350 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 20 1320 0 1 {name=l98 lab=vss}
T {quarter iref unit} -60 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 1320 0 0 {name=MNR8 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1290 0 1 {name=l99 lab=source_d}
C {lab_pin.sym} 360 1320 0 0 {name=l100 lab=feed_gate}
C {lab_pin.sym} 400 1350 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 400 1320 0 1 {name=l102 lab=vss}
T {quarter iref unit} 320 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1320 0 0 {name=MNR9 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1290 0 1 {name=l103 lab=source_d}
C {lab_pin.sym} 740 1320 0 0 {name=l104 lab=feed_gate}
C {lab_pin.sym} 780 1350 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 780 1320 0 1 {name=l106 lab=vss}
T {quarter iref unit} 700 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1320 0 0 {name=MNR10 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1290 0 1 {name=l107 lab=source_d}
C {lab_pin.sym} 1120 1320 0 0 {name=l108 lab=feed_gate}
C {lab_pin.sym} 1160 1350 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1160 1320 0 1 {name=l110 lab=vss}
T {quarter iref unit} 1080 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 1320 0 0 {name=MNR11 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1290 0 1 {name=l111 lab=source_d}
C {lab_pin.sym} 1500 1320 0 0 {name=l112 lab=feed_gate}
C {lab_pin.sym} 1540 1350 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1540 1320 0 1 {name=l114 lab=vss}
T {quarter iref unit} 1460 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1320 0 0 {name=MNR12 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1290 0 1 {name=l115 lab=source_d}
C {lab_pin.sym} 1880 1320 0 0 {name=l116 lab=feed_gate}
C {lab_pin.sym} 1920 1350 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1920 1320 0 1 {name=l118 lab=vss}
T {quarter iref unit} 1840 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MNR13 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l119 lab=source_d}
C {lab_pin.sym} -20 1600 0 0 {name=l120 lab=feed_gate}
C {lab_pin.sym} 20 1630 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l122 lab=vss}
T {quarter iref unit} -60 1655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 1600 0 0 {name=MNR14 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1570 0 1 {name=l123 lab=source_d}
C {lab_pin.sym} 360 1600 0 0 {name=l124 lab=feed_gate}
C {lab_pin.sym} 400 1630 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 400 1600 0 1 {name=l126 lab=vss}
T {quarter iref unit} 320 1655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1600 0 0 {name=MNR15 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1570 0 1 {name=l127 lab=source_d}
C {lab_pin.sym} 740 1600 0 0 {name=l128 lab=feed_gate}
C {lab_pin.sym} 780 1630 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 780 1600 0 1 {name=l130 lab=vss}
T {quarter iref unit} 700 1655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1600 0 0 {name=MNR16 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1570 0 1 {name=l131 lab=source_d}
C {lab_pin.sym} 1120 1600 0 0 {name=l132 lab=feed_gate}
C {lab_pin.sym} 1160 1630 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1160 1600 0 1 {name=l134 lab=vss}
T {quarter iref unit} 1080 1655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 1600 0 0 {name=MNR17 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1570 0 1 {name=l135 lab=source_d}
C {lab_pin.sym} 1500 1600 0 0 {name=l136 lab=feed_gate}
C {lab_pin.sym} 1540 1630 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1540 1600 0 1 {name=l138 lab=vss}
T {quarter iref unit} 1460 1655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1600 0 0 {name=MNR18 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1570 0 1 {name=l139 lab=source_d}
C {lab_pin.sym} 1880 1600 0 0 {name=l140 lab=feed_gate}
C {lab_pin.sym} 1920 1630 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1920 1600 0 1 {name=l142 lab=vss}
T {quarter iref unit} 1840 1655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1880 0 0 {name=MNR19 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l143 lab=source_d}
C {lab_pin.sym} -20 1880 0 0 {name=l144 lab=feed_gate}
C {lab_pin.sym} 20 1910 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 20 1880 0 1 {name=l146 lab=vss}
T {quarter iref unit} -60 1935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 1880 0 0 {name=MNR20 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1850 0 1 {name=l147 lab=source_d}
C {lab_pin.sym} 360 1880 0 0 {name=l148 lab=feed_gate}
C {lab_pin.sym} 400 1910 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 400 1880 0 1 {name=l150 lab=vss}
T {quarter iref unit} 320 1935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1880 0 0 {name=MNRS l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1850 0 1 {name=l151 lab=source_gate}
C {lab_pin.sym} 740 1880 0 0 {name=l152 lab=hold}
C {lab_pin.sym} 780 1910 0 1 {name=l153 lab=source_d}
C {lab_pin.sym} 780 1880 0 1 {name=l154 lab=vss}
T {drops the feed drains to those of the x8 units} 700 1935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1880 0 0 {name=MPF l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1850 0 1 {name=l155 lab=iref}
C {lab_pin.sym} 1120 1880 0 0 {name=l156 lab=feed_cut}
C {lab_pin.sym} 1160 1910 0 1 {name=l157 lab=feed_gate}
C {lab_pin.sym} 1160 1880 0 1 {name=l158 lab=iref}
T {isolates the feed gate after release} 1080 1935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 1880 0 0 {name=MPFI l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1850 0 1 {name=l159 lab=iref}
C {lab_pin.sym} 1500 1880 0 0 {name=l160 lab=feed_late}
C {lab_pin.sym} 1540 1910 0 1 {name=l161 lab=iref}
C {lab_pin.sym} 1540 1880 0 1 {name=l162 lab=iref}
T {half MPF, takes back its charge on iref} 1460 1935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1880 0 0 {name=MPFG l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1850 0 1 {name=l163 lab=feed_gate}
C {lab_pin.sym} 1880 1880 0 0 {name=l164 lab=feed_late}
C {lab_pin.sym} 1920 1910 0 1 {name=l165 lab=feed_gate}
C {lab_pin.sym} 1920 1880 0 1 {name=l166 lab=feed_gate}
T {half MPF, on the feed gate} 1840 1935 0 0 0.2 0.2 {}
T {---------------- feed cut} -100 2240 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2360 0 0 {name=MPL1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2330 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} -20 2360 0 0 {name=l168 lab=en}
C {lab_pin.sym} 20 2390 0 1 {name=l169 lab=feed_keep}
C {lab_pin.sym} 20 2360 0 1 {name=l170 lab=vdd}
T {logic size} -60 2415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 2360 0 0 {name=MPL2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 2330 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 360 2360 0 0 {name=l172 lab=released}
C {lab_pin.sym} 400 2390 0 1 {name=l173 lab=feed_keep}
C {lab_pin.sym} 400 2360 0 1 {name=l174 lab=vdd}
T {logic size} 320 2415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 2360 0 0 {name=MPL5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2330 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 740 2360 0 0 {name=l176 lab=pre_n}
C {lab_pin.sym} 780 2390 0 1 {name=l177 lab=feed_keep}
C {lab_pin.sym} 780 2360 0 1 {name=l178 lab=vdd}
T {source on with pre_n} 700 2415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 2360 0 0 {name=MNL1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2330 0 1 {name=l179 lab=feed_keep}
C {lab_pin.sym} 1120 2360 0 0 {name=l180 lab=en}
C {lab_pin.sym} 1160 2390 0 1 {name=l181 lab=keep_mid}
C {lab_pin.sym} 1160 2360 0 1 {name=l182 lab=vss}
T {three in series} 1080 2415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 2360 0 0 {name=MNL2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 2330 0 1 {name=l183 lab=keep_mid}
C {lab_pin.sym} 1500 2360 0 0 {name=l184 lab=released}
C {lab_pin.sym} 1540 2390 0 1 {name=l185 lab=keep_low}
C {lab_pin.sym} 1540 2360 0 1 {name=l186 lab=vss}
T {cut after the switches open} 1460 2415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 2360 0 0 {name=MNL5 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 2330 0 1 {name=l187 lab=keep_low}
C {lab_pin.sym} 1880 2360 0 0 {name=l188 lab=pre_n}
C {lab_pin.sym} 1920 2390 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 1920 2360 0 1 {name=l190 lab=vss}
T {three in series} 1840 2415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2640 0 0 {name=MPL3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} -20 2640 0 0 {name=l192 lab=feed_keep}
C {lab_pin.sym} 20 2670 0 1 {name=l193 lab=feed_cut}
C {lab_pin.sym} 20 2640 0 1 {name=l194 lab=vdd}
T {5 ns rise spreads the charge of MPF} -60 2695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 2640 0 0 {name=MNL3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 2610 0 1 {name=l195 lab=feed_cut}
C {lab_pin.sym} 360 2640 0 0 {name=l196 lab=feed_keep}
C {lab_pin.sym} 400 2670 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 400 2640 0 1 {name=l198 lab=vss}
T {logic size} 320 2695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 2640 0 0 {name=MPL4 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2610 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 740 2640 0 0 {name=l200 lab=feed_cut}
C {lab_pin.sym} 780 2670 0 1 {name=l201 lab=feed_late}
C {lab_pin.sym} 780 2640 0 1 {name=l202 lab=vdd}
T {dummies after MPF} 700 2695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 2640 0 0 {name=MNL4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2610 0 1 {name=l203 lab=feed_late}
C {lab_pin.sym} 1120 2640 0 0 {name=l204 lab=feed_cut}
C {lab_pin.sym} 1160 2670 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 1160 2640 0 1 {name=l206 lab=vss}
T {dummies after MPF} 1080 2695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 2640 0 0 {name=MPK1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 2610 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 1500 2640 0 0 {name=l208 lab=feed_late}
C {lab_pin.sym} 1540 2670 0 1 {name=l209 lab=hold_n}
C {lab_pin.sym} 1540 2640 0 1 {name=l210 lab=vdd}
T {logic size} 1460 2695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 2640 0 0 {name=MPK2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 2610 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1880 2640 0 0 {name=l212 lab=en}
C {lab_pin.sym} 1920 2670 0 1 {name=l213 lab=hold_n}
C {lab_pin.sym} 1920 2640 0 1 {name=l214 lab=vdd}
T {logic size} 1840 2695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2920 0 0 {name=MNK1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 1 {name=l215 lab=hold_n}
C {lab_pin.sym} -20 2920 0 0 {name=l216 lab=feed_late}
C {lab_pin.sym} 20 2950 0 1 {name=l217 lab=hold_mid}
C {lab_pin.sym} 20 2920 0 1 {name=l218 lab=vss}
T {drain cut after MPF opens} -60 2975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 2920 0 0 {name=MNK2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 2890 0 1 {name=l219 lab=hold_mid}
C {lab_pin.sym} 360 2920 0 0 {name=l220 lab=en}
C {lab_pin.sym} 400 2950 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 400 2920 0 1 {name=l222 lab=vss}
T {no source in power-down} 320 2975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 2920 0 0 {name=MPK3 l=0.4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2890 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 740 2920 0 0 {name=l224 lab=hold_n}
C {lab_pin.sym} 780 2950 0 1 {name=l225 lab=hold}
C {lab_pin.sym} 780 2920 0 1 {name=l226 lab=vdd}
T {drives MNRS} 700 2975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 2920 0 0 {name=MNK3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2890 0 1 {name=l227 lab=hold}
C {lab_pin.sym} 1120 2920 0 0 {name=l228 lab=hold_n}
C {lab_pin.sym} 1160 2950 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 1160 2920 0 1 {name=l230 lab=vss}
T {drives MNRS} 1080 2975 0 0 0.2 0.2 {}
T {---------------- switches} -100 3280 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3400 0 0 {name=MPW1 l=0.4u w=800u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l231 lab=replica}
C {lab_pin.sym} -20 3400 0 0 {name=l232 lab=switch_gate}
C {lab_pin.sym} 20 3430 0 1 {name=l233 lab=vb1}
C {lab_pin.sym} 20 3400 0 1 {name=l234 lab=replica}
T {about Rf1/10 at ss_cold} -60 3455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 3400 0 0 {name=MPW2 l=0.4u w=1000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 3370 0 1 {name=l235 lab=replica}
C {lab_pin.sym} 360 3400 0 0 {name=l236 lab=switch_gate}
C {lab_pin.sym} 400 3430 0 1 {name=l237 lab=vb2}
C {lab_pin.sym} 400 3400 0 1 {name=l238 lab=replica}
T {about Rf2/10 at ss_cold} 320 3455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 3400 0 0 {name=MPX1 l=0.4u w=270u ng=27 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 3370 0 1 {name=l239 lab=vb1}
C {lab_pin.sym} 740 3400 0 0 {name=l240 lab=dummy_gate}
C {lab_pin.sym} 780 3430 0 1 {name=l241 lab=vb1}
C {lab_pin.sym} 780 3400 0 1 {name=l242 lab=vb1}
T {a third of MPW1, own well} 700 3455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 3400 0 0 {name=MPX2 l=0.4u w=330u ng=33 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 3370 0 1 {name=l243 lab=vb2}
C {lab_pin.sym} 1120 3400 0 0 {name=l244 lab=dummy_gate}
C {lab_pin.sym} 1160 3430 0 1 {name=l245 lab=vb2}
C {lab_pin.sym} 1160 3400 0 1 {name=l246 lab=vb2}
T {a third of MPW2, own well} 1080 3455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 3400 0 0 {name=MNW1 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 3370 0 1 {name=l247 lab=replica}
C {lab_pin.sym} 1500 3400 0 0 {name=l248 lab=boost_gate}
C {lab_pin.sym} 1540 3430 0 1 {name=l249 lab=vb1}
C {lab_pin.sym} 1540 3400 0 1 {name=l250 lab=vss}
T {bulk charge of Cf1, boosted gate} 1460 3455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 3400 0 0 {name=MNW2 l=0.45u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 3370 0 1 {name=l251 lab=replica}
C {lab_pin.sym} 1880 3400 0 0 {name=l252 lab=boost_gate}
C {lab_pin.sym} 1920 3430 0 1 {name=l253 lab=vb2}
C {lab_pin.sym} 1920 3400 0 1 {name=l254 lab=vss}
T {bulk charge of Cf2, boosted gate} 1840 3455 0 0 0.2 0.2 {}
T {---------------- gate drive} -100 3760 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3880 0 0 {name=MPA1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3850 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} -20 3880 0 0 {name=l256 lab=pre}
C {lab_pin.sym} 20 3910 0 1 {name=l257 lab=pre_n}
C {lab_pin.sym} 20 3880 0 1 {name=l258 lab=vdd}
T {precharge while enabled} -60 3935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 3880 0 0 {name=MPA2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 3850 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 360 3880 0 0 {name=l260 lab=en}
C {lab_pin.sym} 400 3910 0 1 {name=l261 lab=pre_n}
C {lab_pin.sym} 400 3880 0 1 {name=l262 lab=vdd}
T {logic size} 320 3935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 3880 0 0 {name=MNA1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3850 0 1 {name=l263 lab=pre_n}
C {lab_pin.sym} 740 3880 0 0 {name=l264 lab=pre}
C {lab_pin.sym} 780 3910 0 1 {name=l265 lab=nand_mid}
C {lab_pin.sym} 780 3880 0 1 {name=l266 lab=vss}
T {logic size} 700 3935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 3880 0 0 {name=MNA2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 3850 0 1 {name=l267 lab=nand_mid}
C {lab_pin.sym} 1120 3880 0 0 {name=l268 lab=en}
C {lab_pin.sym} 1160 3910 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 1160 3880 0 1 {name=l270 lab=vss}
T {logic size} 1080 3935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 3880 0 0 {name=MPB l=0.4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 3850 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 1500 3880 0 0 {name=l272 lab=pre_n}
C {lab_pin.sym} 1540 3910 0 1 {name=l273 lab=pre_on}
C {lab_pin.sym} 1540 3880 0 1 {name=l274 lab=vdd}
T {drives the gate buffer} 1460 3935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 3880 0 0 {name=MNB l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 3850 0 1 {name=l275 lab=pre_on}
C {lab_pin.sym} 1880 3880 0 0 {name=l276 lab=pre_n}
C {lab_pin.sym} 1920 3910 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 1920 3880 0 1 {name=l278 lab=vss}
T {drives the gate buffer} 1840 3935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4160 0 0 {name=MPC l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4130 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} -20 4160 0 0 {name=l280 lab=pre_on}
C {lab_pin.sym} 20 4190 0 1 {name=l281 lab=switch_gate}
C {lab_pin.sym} 20 4160 0 1 {name=l282 lab=vdd}
T {slow rise, charge returns to the replica} -60 4215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 4160 0 0 {name=MNC l=0.45u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 4130 0 1 {name=l283 lab=switch_gate}
C {lab_pin.sym} 360 4160 0 0 {name=l284 lab=pre_on}
C {lab_pin.sym} 400 4190 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 400 4160 0 1 {name=l286 lab=vss}
T {fast turn-on} 320 4215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 4160 0 0 {name=MPD l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 4130 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 740 4160 0 0 {name=l288 lab=pre_n}
C {lab_pin.sym} 780 4190 0 1 {name=l289 lab=dummy_gate}
C {lab_pin.sym} 780 4160 0 1 {name=l290 lab=vdd}
T {fast dummy release} 700 4215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 4160 0 0 {name=MND l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 4130 0 1 {name=l291 lab=dummy_gate}
C {lab_pin.sym} 1120 4160 0 0 {name=l292 lab=pre_n}
C {lab_pin.sym} 1160 4190 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 1160 4160 0 1 {name=l294 lab=vss}
T {slow fall, tracks switch_gate} 1080 4215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 4160 0 0 {name=MPE l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 4130 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 1500 4160 0 0 {name=l296 lab=dummy_gate}
C {lab_pin.sym} 1540 4190 0 1 {name=l297 lab=released}
C {lab_pin.sym} 1540 4160 0 1 {name=l298 lab=vdd}
T {delay after the switches} 1460 4215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 4160 0 0 {name=MNE l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 4130 0 1 {name=l299 lab=released}
C {lab_pin.sym} 1880 4160 0 0 {name=l300 lab=dummy_gate}
C {lab_pin.sym} 1920 4190 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 1920 4160 0 1 {name=l302 lab=vss}
T {delay after the switches} 1840 4215 0 0 0.2 0.2 {}
T {---------------- bulk timer} -100 4520 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4640 0 0 {name=MPT l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4610 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} -20 4640 0 0 {name=l304 lab=pre_n}
C {lab_pin.sym} 20 4670 0 1 {name=l305 lab=timer_r}
C {lab_pin.sym} 20 4640 0 1 {name=l306 lab=vdd}
T {starts the timer} -60 4695 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 4640 0 0 {name=RT w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 4610 0 0 {name=l307 lab=timer_r}
C {lab_pin.sym} 380 4670 0 0 {name=l308 lab=bulk_timer}
T {21 kohm} 320 4695 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 4640 0 0 {name=CT model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 760 4610 0 0 {name=l309 lab=bulk_timer}
C {lab_pin.sym} 760 4670 0 0 {name=l310 lab=vss}
T {0.5 pF, bulk 11 ns at tt, 18 ns at ss} 700 4695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 4640 0 0 {name=MNT l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 4610 0 1 {name=l311 lab=bulk_timer}
C {lab_pin.sym} 1120 4640 0 0 {name=l312 lab=pre_n}
C {lab_pin.sym} 1160 4670 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 1160 4640 0 1 {name=l314 lab=vss}
T {resets the timer} 1080 4695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 4640 0 0 {name=MPN1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 4610 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 1500 4640 0 0 {name=l316 lab=pre_n}
C {lab_pin.sym} 1540 4670 0 1 {name=l317 lab=bulk_mid}
C {lab_pin.sym} 1540 4640 0 1 {name=l318 lab=vdd}
T {logic size} 1460 4695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 4640 0 0 {name=MPN2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 4610 0 1 {name=l319 lab=bulk_mid}
C {lab_pin.sym} 1880 4640 0 0 {name=l320 lab=bulk_timer}
C {lab_pin.sym} 1920 4670 0 1 {name=l321 lab=bulk}
C {lab_pin.sym} 1920 4640 0 1 {name=l322 lab=vdd}
T {logic size} 1840 4695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4920 0 0 {name=MNN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4890 0 1 {name=l323 lab=bulk}
C {lab_pin.sym} -20 4920 0 0 {name=l324 lab=pre_n}
C {lab_pin.sym} 20 4950 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 20 4920 0 1 {name=l326 lab=vss}
T {logic size} -60 4975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 4920 0 0 {name=MNN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 4890 0 1 {name=l327 lab=bulk}
C {lab_pin.sym} 360 4920 0 0 {name=l328 lab=bulk_timer}
C {lab_pin.sym} 400 4950 0 1 {name=l329 lab=vss}
C {lab_pin.sym} 400 4920 0 1 {name=l330 lab=vss}
T {ends the bulk charge} 320 4975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 4920 0 0 {name=MPI1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 4890 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 740 4920 0 0 {name=l332 lab=bulk}
C {lab_pin.sym} 780 4950 0 1 {name=l333 lab=bulk_n}
C {lab_pin.sym} 780 4920 0 1 {name=l334 lab=vdd}
T {logic size} 700 4975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 4920 0 0 {name=MNI1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 4890 0 1 {name=l335 lab=bulk_n}
C {lab_pin.sym} 1120 4920 0 0 {name=l336 lab=bulk}
C {lab_pin.sym} 1160 4950 0 1 {name=l337 lab=vss}
C {lab_pin.sym} 1160 4920 0 1 {name=l338 lab=vss}
T {logic size} 1080 4975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 4920 0 0 {name=MPI2 l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 4890 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 1500 4920 0 0 {name=l340 lab=bulk_n}
C {lab_pin.sym} 1540 4950 0 1 {name=l341 lab=boost_bottom}
C {lab_pin.sym} 1540 4920 0 1 {name=l342 lab=vdd}
T {lifts CB in 1 ns} 1460 4975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 4920 0 0 {name=MNI2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 4890 0 1 {name=l343 lab=boost_bottom}
C {lab_pin.sym} 1880 4920 0 0 {name=l344 lab=bulk_n}
C {lab_pin.sym} 1920 4950 0 1 {name=l345 lab=vss}
C {lab_pin.sym} 1920 4920 0 1 {name=l346 lab=vss}
T {lifts CB in 1 ns} 1840 4975 0 0 0.2 0.2 {}
T {---------------- gate boost} -100 5280 0 0 0.45 0.45 {}
C {sg13g2_pr/cap_cmim.sym} 0 5400 0 0 {name=CB model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 0 5370 0 0 {name=l347 lab=boost_top}
C {lab_pin.sym} 0 5430 0 0 {name=l348 lab=boost_bottom}
T {2.6 pF, 9 x the switch gates} -60 5455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 5400 0 0 {name=MPBT l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 5370 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 360 5400 0 0 {name=l350 lab=boost_gate}
C {lab_pin.sym} 400 5430 0 1 {name=l351 lab=boost_top}
C {lab_pin.sym} 400 5400 0 1 {name=l352 lab=boost_top}
T {charges CB to vdd, well on CB} 320 5455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 5400 0 0 {name=MPBX l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 5370 0 1 {name=l353 lab=boost_top}
C {lab_pin.sym} 740 5400 0 0 {name=l354 lab=bulk_n}
C {lab_pin.sym} 780 5430 0 1 {name=l355 lab=boost_gate}
C {lab_pin.sym} 780 5400 0 1 {name=l356 lab=boost_top}
T {passes 2 vdd to the switches} 700 5455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 5400 0 0 {name=MNBG l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 5370 0 1 {name=l357 lab=boost_gate}
C {lab_pin.sym} 1120 5400 0 0 {name=l358 lab=bulk_n}
C {lab_pin.sym} 1160 5430 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 1160 5400 0 1 {name=l360 lab=vss}
T {ends the boost, 3.1 V drain at ff} 1080 5455 0 0 0.2 0.2 {}