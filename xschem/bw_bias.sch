v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bw_bias.sch  beta-helper bias generator with power-down
============================================================} -400 -460 0 0 0.5 0.5 {}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 -250 0 0 {name=p2 lab=en}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=enb}
C {iopin.sym} -400 -205 0 0 {name=p9 lab=pre}
C {iopin.sym} -400 -190 0 0 {name=p4 lab=vb}
C {iopin.sym} -400 -160 0 0 {name=p5 lab=vb1}
C {iopin.sym} -400 -130 0 0 {name=p6 lab=vb2}
C {iopin.sym} -400 -100 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -70 0 0 {name=p8 lab=vss}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=qref_c}
C {iopin.sym} -400 -10 0 0 {name=p11 lab=qref_e}
C {iopin.sym} -400 20 0 0 {name=p12 lab=helper_c}
C {iopin.sym} -400 50 0 0 {name=p13 lab=helper_e}
T {---------------- reference input} -100 -120 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=d0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {iref input, same unit as the x8, pin under 0.95 V} -60 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 0 0 0 {name=MNS0 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l921 lab=iref}
C {lab_pin.sym} 360 0 0 0 {name=l922 lab=vcas}
C {lab_pin.sym} 400 30 0 1 {name=l923 lab=d0}
C {lab_pin.sym} 400 0 0 1 {name=l924 lab=vss}
T {cascode as the x8 ones, so d0 equals their drains} 320 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 0 0 0 {name=MNB l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l925 lab=iref}
C {lab_pin.sym} 740 0 0 0 {name=l926 lab=enb}
C {lab_pin.sym} 780 30 0 1 {name=l927 lab=d0}
C {lab_pin.sym} 780 0 0 1 {name=l928 lab=vss}
T {keeps iref a diode in power-down} 700 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 0 0 0 {name=MPK l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 1 {name=l929 lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l930 lab=noref}
C {lab_pin.sym} 1160 30 0 1 {name=l931 lab=vcas}
C {lab_pin.sym} 1160 0 0 1 {name=l932 lab=vdd}
T {vcas feed, up in 3.6 ns to 1.19 V at ss_cold, off without enable or reference} 1080 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 0 0 0 {name=MNK l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l933 lab=vcas}
C {lab_pin.sym} 1500 0 0 0 {name=l934 lab=vcas}
C {lab_pin.sym} 1540 30 0 1 {name=l935 lab=vss}
C {lab_pin.sym} 1540 0 0 1 {name=l936 lab=vss}
T {narrow diode, a quarter of MPK, vcas a few 100 mV above a cascode Vgs} 1460 55 0 0 0.2 0.2 {}
T {---------------- reference multiplier x8} -100 360 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MN1 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l5 lab=d1}
C {lab_pin.sym} -20 480 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 20 510 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l8 lab=vss}
T {x8 unit, repeated for matching} -60 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 480 0 0 {name=MNS1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 450 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 360 480 0 0 {name=l10 lab=vcas}
C {lab_pin.sym} 400 510 0 1 {name=l11 lab=d1}
C {lab_pin.sym} 400 480 0 1 {name=l12 lab=vss}
T {cascode at vcas and drain switch, keeps iref quiet} 320 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 480 0 0 {name=MN2 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 450 0 1 {name=l13 lab=d2}
C {lab_pin.sym} 740 480 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 780 510 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 780 480 0 1 {name=l16 lab=vss}
T {x8 unit} 700 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 480 0 0 {name=MNS2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 450 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} 1120 480 0 0 {name=l18 lab=vcas}
C {lab_pin.sym} 1160 510 0 1 {name=l19 lab=d2}
C {lab_pin.sym} 1160 480 0 1 {name=l20 lab=vss}
T {cascode and drain switch} 1080 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 480 0 0 {name=MN3 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 450 0 1 {name=l21 lab=d3}
C {lab_pin.sym} 1500 480 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 1540 510 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1540 480 0 1 {name=l24 lab=vss}
T {x8 unit} 1460 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 480 0 0 {name=MNS3 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 450 0 1 {name=l25 lab=vbp}
C {lab_pin.sym} 1880 480 0 0 {name=l26 lab=vcas}
C {lab_pin.sym} 1920 510 0 1 {name=l27 lab=d3}
C {lab_pin.sym} 1920 480 0 1 {name=l28 lab=vss}
T {cascode and drain switch} 1840 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 760 0 0 {name=MN4 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l29 lab=d4}
C {lab_pin.sym} -20 760 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 20 790 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 760 0 1 {name=l32 lab=vss}
T {x8 unit} -60 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 760 0 0 {name=MNS4 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 730 0 1 {name=l33 lab=vbp}
C {lab_pin.sym} 360 760 0 0 {name=l34 lab=vcas}
C {lab_pin.sym} 400 790 0 1 {name=l35 lab=d4}
C {lab_pin.sym} 400 760 0 1 {name=l36 lab=vss}
T {cascode and drain switch} 320 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 760 0 0 {name=MN5 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 730 0 1 {name=l37 lab=d5}
C {lab_pin.sym} 740 760 0 0 {name=l38 lab=iref}
C {lab_pin.sym} 780 790 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 780 760 0 1 {name=l40 lab=vss}
T {x8 unit} 700 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 760 0 0 {name=MNS5 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 730 0 1 {name=l41 lab=vbp}
C {lab_pin.sym} 1120 760 0 0 {name=l42 lab=vcas}
C {lab_pin.sym} 1160 790 0 1 {name=l43 lab=d5}
C {lab_pin.sym} 1160 760 0 1 {name=l44 lab=vss}
T {cascode and drain switch} 1080 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 760 0 0 {name=MN6 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 730 0 1 {name=l45 lab=d6}
C {lab_pin.sym} 1500 760 0 0 {name=l46 lab=iref}
C {lab_pin.sym} 1540 790 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1540 760 0 1 {name=l48 lab=vss}
T {x8 unit} 1460 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 760 0 0 {name=MNS6 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 730 0 1 {name=l49 lab=vbp}
C {lab_pin.sym} 1880 760 0 0 {name=l50 lab=vcas}
C {lab_pin.sym} 1920 790 0 1 {name=l51 lab=d6}
C {lab_pin.sym} 1920 760 0 1 {name=l52 lab=vss}
T {cascode and drain switch} 1840 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MN7 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l53 lab=d7}
C {lab_pin.sym} -20 1040 0 0 {name=l54 lab=iref}
C {lab_pin.sym} 20 1070 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l56 lab=vss}
T {x8 unit} -60 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 1040 0 0 {name=MNS7 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1010 0 1 {name=l57 lab=vbp}
C {lab_pin.sym} 360 1040 0 0 {name=l58 lab=vcas}
C {lab_pin.sym} 400 1070 0 1 {name=l59 lab=d7}
C {lab_pin.sym} 400 1040 0 1 {name=l60 lab=vss}
T {cascode and drain switch} 320 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1040 0 0 {name=MN8 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1010 0 1 {name=l61 lab=d8}
C {lab_pin.sym} 740 1040 0 0 {name=l62 lab=iref}
C {lab_pin.sym} 780 1070 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 780 1040 0 1 {name=l64 lab=vss}
T {x8 unit} 700 1095 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1040 0 0 {name=MNS8 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1010 0 1 {name=l65 lab=vbp}
C {lab_pin.sym} 1120 1040 0 0 {name=l66 lab=vcas}
C {lab_pin.sym} 1160 1070 0 1 {name=l67 lab=d8}
C {lab_pin.sym} 1160 1040 0 1 {name=l68 lab=vss}
T {cascode and drain switch} 1080 1095 0 0 0.2 0.2 {}
T {---------------- bleed} -100 1400 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1520 0 0 {name=MN9 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1490 0 1 {name=l69 lab=d9}
C {lab_pin.sym} -20 1520 0 0 {name=l70 lab=iref}
C {lab_pin.sym} 20 1550 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 1520 0 1 {name=l72 lab=vss}
T {bleed unit, 50 uA} -60 1575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 1520 0 0 {name=MNS9 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1490 0 1 {name=l73 lab=vb}
C {lab_pin.sym} 360 1520 0 0 {name=l74 lab=en}
C {lab_pin.sym} 400 1550 0 1 {name=l75 lab=d9}
C {lab_pin.sym} 400 1520 0 1 {name=l76 lab=vss}
T {bleed switch} 320 1575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1520 0 0 {name=MN10 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1490 0 1 {name=l77 lab=d10}
C {lab_pin.sym} 740 1520 0 0 {name=l78 lab=iref}
C {lab_pin.sym} 780 1550 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 780 1520 0 1 {name=l80 lab=vss}
T {bleed unit, 50 uA} 700 1575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1520 0 0 {name=MNS10 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1490 0 1 {name=l81 lab=vb}
C {lab_pin.sym} 1120 1520 0 0 {name=l82 lab=en}
C {lab_pin.sym} 1160 1550 0 1 {name=l83 lab=d10}
C {lab_pin.sym} 1160 1520 0 1 {name=l84 lab=vss}
T {bleed switch} 1080 1575 0 0 0.2 0.2 {}
T {---------------- reference detector} -100 1880 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MN11 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l85 lab=d11}
C {lab_pin.sym} -20 2000 0 0 {name=l86 lab=iref}
C {lab_pin.sym} 20 2030 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l88 lab=vss}
T {reference detector unit} -60 2055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 2000 0 0 {name=MNS11 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1970 0 1 {name=l89 lab=noref}
C {lab_pin.sym} 360 2000 0 0 {name=l90 lab=en}
C {lab_pin.sym} 400 2030 0 1 {name=l91 lab=d11}
C {lab_pin.sym} 400 2000 0 1 {name=l92 lab=vss}
T {detector switch} 320 2055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 2000 0 0 {name=MPD l=5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1970 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 740 2000 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 780 2030 0 1 {name=l95 lab=noref}
C {lab_pin.sym} 780 2000 0 1 {name=l96 lab=vdd}
T {weak pull-up, under 1 uA} 700 2055 0 0 0.2 0.2 {}
T {---------------- PMOS source} -100 2360 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2480 0 0 {name=MP1 l=1u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2450 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 2480 0 0 {name=l98 lab=vbp}
C {lab_pin.sym} 20 2510 0 1 {name=l99 lab=vbp}
C {lab_pin.sym} 20 2480 0 1 {name=l100 lab=vdd}
T {400 uA diode, L 1 um for the drain step to MP2, Vsg under 1 V at ss_cold} -60 2535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 2480 0 0 {name=MP2 l=1u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 2450 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 360 2480 0 0 {name=l102 lab=vbp}
C {lab_pin.sym} 400 2510 0 1 {name=l103 lab=qref_c}
C {lab_pin.sym} 400 2480 0 1 {name=l104 lab=vdd}
T {Qref feed, same unit} 320 2535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 2480 0 0 {name=MPU1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2450 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 740 2480 0 0 {name=l106 lab=en}
C {lab_pin.sym} 780 2510 0 1 {name=l107 lab=vbp}
C {lab_pin.sym} 780 2480 0 1 {name=l108 lab=vdd}
T {power-down pull-up} 700 2535 0 0 0.2 0.2 {}
T {---------------- reference HBT and helper} -100 2840 0 0 0.45 0.45 {}
C {sg13g2_pr/npn13G2.sym} 0 2960 0 0 {name=QREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2930 0 1 {name=l109 lab=qref_c}
C {lab_pin.sym} -20 2960 0 0 {name=l110 lab=qref_b}
C {lab_pin.sym} 20 2990 0 1 {name=l111 lab=qref_e}
C {lab_pin.sym} 20 2960 0 1 {name=l112 lab=vss}
T {0.4 mA, stage density} -60 3015 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 2960 0 0 {name=RE w=4u l=1.703u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 2930 0 0 {name=l113 lab=qref_e}
C {lab_pin.sym} 380 2990 0 0 {name=l114 lab=vss}
T {128 ohm, 2 Vt as in the stages} 320 3015 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 2960 0 0 {name=RB w=1u l=12.111u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 2930 0 0 {name=l115 lab=vb}
C {lab_pin.sym} 760 2990 0 0 {name=l116 lab=qref_b}
T {8 Rf1 = 10 Rf2, base drop match} 700 3015 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 2960 0 0 {name=CC model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 2930 0 0 {name=l117 lab=qref_c}
C {lab_pin.sym} 1140 2990 0 0 {name=l118 lab=vss}
T {2.4 pF, crossover near 90 MHz} 1080 3015 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1520 2960 0 0 {name=QH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1540 2930 0 1 {name=l119 lab=helper_c}
C {lab_pin.sym} 1500 2960 0 0 {name=l120 lab=qref_c}
C {lab_pin.sym} 1540 2990 0 1 {name=l121 lab=helper_e}
C {lab_pin.sym} 1540 2960 0 1 {name=l122 lab=vss}
T {helper, about 60 uA} 1460 3015 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 2960 0 0 {name=REH w=1u l=1.393u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 2930 0 0 {name=l123 lab=helper_e}
C {lab_pin.sym} 1900 2990 0 0 {name=l124 lab=vss}
T {430 ohm sets the helper gm} 1840 3015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3240 0 0 {name=MPHD l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3210 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} -20 3240 0 0 {name=l126 lab=helper_c}
C {lab_pin.sym} 20 3270 0 1 {name=l127 lab=helper_c}
C {lab_pin.sym} 20 3240 0 1 {name=l128 lab=vdd}
T {wide for headroom at ss_cold} -60 3295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 3240 0 0 {name=MPH l=0.5u w=80u ng=8 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 3210 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 360 3240 0 0 {name=l130 lab=helper_c}
C {lab_pin.sym} 400 3270 0 1 {name=l131 lab=vb}
C {lab_pin.sym} 400 3240 0 1 {name=l132 lab=vdd}
T {2x MPHD, base current and bleed} 320 3295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 3240 0 0 {name=MPU2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 3210 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 740 3240 0 0 {name=l134 lab=en}
C {lab_pin.sym} 780 3270 0 1 {name=l135 lab=helper_c}
C {lab_pin.sym} 780 3240 0 1 {name=l136 lab=vdd}
T {power-down pull-up} 700 3295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 3240 0 0 {name=MN12 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 3210 0 1 {name=l905 lab=d12}
C {lab_pin.sym} 1120 3240 0 0 {name=l906 lab=iref}
C {lab_pin.sym} 1160 3270 0 1 {name=l907 lab=vss}
C {lab_pin.sym} 1160 3240 0 1 {name=l908 lab=vss}
T {hold unit, 50 uA near the helper current} 1080 3295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 3240 0 0 {name=MNS12 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 3210 0 1 {name=l909 lab=helper_c}
C {lab_pin.sym} 1500 3240 0 0 {name=l910 lab=pre}
C {lab_pin.sym} 1540 3270 0 1 {name=l911 lab=d12}
C {lab_pin.sym} 1540 3240 0 1 {name=l912 lab=vss}
T {holds helper_c at its level while QH is clamped} 1460 3295 0 0 0.2 0.2 {}
T {---------------- clamps} -100 3600 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3720 0 0 {name=MNC1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3690 0 1 {name=l137 lab=vb}
C {lab_pin.sym} -20 3720 0 0 {name=l138 lab=enb}
C {lab_pin.sym} 20 3750 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 20 3720 0 1 {name=l140 lab=vss}
T {vb clamp, power-down} -60 3775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 3720 0 0 {name=MNC2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 3690 0 1 {name=l141 lab=vb}
C {lab_pin.sym} 360 3720 0 0 {name=l142 lab=noref}
C {lab_pin.sym} 400 3750 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 400 3720 0 1 {name=l144 lab=vss}
T {vb clamp, no reference} 320 3775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 3720 0 0 {name=MNC3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3690 0 1 {name=l145 lab=qref_c}
C {lab_pin.sym} 740 3720 0 0 {name=l146 lab=enb}
C {lab_pin.sym} 780 3750 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 780 3720 0 1 {name=l148 lab=vss}
T {helper base clamp, power-down} 700 3775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 3720 0 0 {name=MNC5 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 3690 0 1 {name=l901 lab=clamp_e}
C {lab_pin.sym} 1500 3720 0 0 {name=l902 lab=pre}
C {lab_pin.sym} 1540 3750 0 1 {name=l903 lab=vss}
C {lab_pin.sym} 1540 3720 0 1 {name=l904 lab=vss}
T {takes 400 uA at under 50 mV, holds the loop while the replica drives} 1460 3775 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 3720 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1920 3690 0 1 {name=l915 lab=qref_c}
C {lab_pin.sym} 1880 3720 0 0 {name=l916 lab=qref_c}
C {lab_pin.sym} 1920 3750 0 1 {name=l917 lab=clamp_e}
C {lab_pin.sym} 1920 3720 0 1 {name=l918 lab=vss}
T {clamps qref_c one Vbe up, so QH is near on at release} 1840 3775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 3720 0 0 {name=MNC4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 3690 0 1 {name=l149 lab=qref_c}
C {lab_pin.sym} 1120 3720 0 0 {name=l150 lab=noref}
C {lab_pin.sym} 1160 3750 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1160 3720 0 1 {name=l152 lab=vss}
T {helper base clamp, no reference} 1080 3775 0 0 0.2 0.2 {}
T {---------------- bias filters} -100 4080 0 0 0.45 0.45 {}
C {sg13g2_pr/rppd.sym} 0 4200 0 0 {name=RF1 w=2u l=2.816u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4170 0 0 {name=l153 lab=vb}
C {lab_pin.sym} 0 4230 0 0 {name=l154 lab=vb1}
T {400 ohm, Rf1 Cf1 = 8 ns} -60 4255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 380 4200 0 0 {name=CF1 model=cap_cmim w=66.5u l=66.5u m=3 spiceprefix=X}
C {lab_pin.sym} 380 4170 0 0 {name=l155 lab=vb1}
C {lab_pin.sym} 380 4230 0 0 {name=l156 lab=vss}
T {3 x 6.6 pF, RF return of T1} 320 4255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 4200 0 0 {name=RF2 w=2u l=2.199u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 4170 0 0 {name=l157 lab=vb}
C {lab_pin.sym} 760 4230 0 0 {name=l158 lab=vb2}
T {320 ohm, Rf2 Cf2 = 6.4 ns} 700 4255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 4200 0 0 {name=CF2 model=cap_cmim w=66.5u l=66.5u m=3 spiceprefix=X}
C {lab_pin.sym} 1140 4170 0 0 {name=l159 lab=vb2}
C {lab_pin.sym} 1140 4230 0 0 {name=l160 lab=vss}
T {3 x 6.6 pF, RF return of T2} 1080 4255 0 0 0.2 0.2 {}