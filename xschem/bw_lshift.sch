v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bw_lshift.sch  level shifter from vdd_logic to vdd
============================================================} -400 -460 0 0 0.5 0.5 {}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -250 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=outb}
C {iopin.sym} -400 -190 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p5 lab=vdd_logic}
C {iopin.sym} -400 -130 0 0 {name=p6 lab=vss}
T {---------------- input inverter} -100 -120 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPI l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd_logic}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=in_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd_logic}
T {in_n rise at 1.08 V, ss_cold} -60 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 0 0 0 {name=MNI l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=in_n}
C {lab_pin.sym} 360 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 400 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 400 0 0 1 {name=l8 lab=vss}
T {in_n fall, so MN2 lets in_hv go} 320 55 0 0 0.2 0.2 {}
T {---------------- shift to vdd} -100 360 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MP1 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 510 0 1 {name=l11 lab=in_hv_n}
C {lab_pin.sym} 20 480 0 1 {name=l12 lab=vdd}
T {in_hv_n rise, Vsg is vdd once in falls} -60 535 0 0 0.2 0.2 {}
T {leaks only with in high, at vdd - vdd_logic} -60 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 480 0 0 {name=MN1 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 450 0 1 {name=l13 lab=in_hv_n}
C {lab_pin.sym} 360 480 0 0 {name=l14 lab=in}
C {lab_pin.sym} 400 510 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 400 480 0 1 {name=l16 lab=vss}
T {drives the 20 um output pair} 320 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 480 0 0 {name=MP2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 450 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 740 480 0 0 {name=l18 lab=in_hv_n}
C {lab_pin.sym} 780 510 0 1 {name=l19 lab=in_hv}
C {lab_pin.sym} 780 480 0 1 {name=l20 lab=vdd}
T {in_hv rise, off whenever MN2 pulls down} 700 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 480 0 0 {name=MN2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 450 0 1 {name=l21 lab=in_hv}
C {lab_pin.sym} 1120 480 0 0 {name=l22 lab=in_n}
C {lab_pin.sym} 1160 510 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1160 480 0 1 {name=l24 lab=vss}
T {in_hv fall on 1.08 V of gate drive} 1080 535 0 0 0.2 0.2 {}
T {---------------- outputs} -100 840 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MPO1 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=in_hv_n}
C {lab_pin.sym} 20 990 0 1 {name=l27 lab=out}
C {lab_pin.sym} 20 960 0 1 {name=l28 lab=vdd}
T {en rise into 160 um of switch gates} -60 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 960 0 0 {name=MNO1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 930 0 1 {name=l29 lab=out}
C {lab_pin.sym} 360 960 0 0 {name=l30 lab=in_hv_n}
C {lab_pin.sym} 400 990 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 400 960 0 1 {name=l32 lab=vss}
T {en fall into the same load} 320 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 960 0 0 {name=MPO2 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 930 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 740 960 0 0 {name=l34 lab=in_hv}
C {lab_pin.sym} 780 990 0 1 {name=l35 lab=outb}
C {lab_pin.sym} 780 960 0 1 {name=l36 lab=vdd}
T {drives the clamps} 700 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 960 0 0 {name=MNO2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 930 0 1 {name=l37 lab=outb}
C {lab_pin.sym} 1120 960 0 0 {name=l38 lab=in_hv}
C {lab_pin.sym} 1160 990 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1160 960 0 1 {name=l40 lab=vss}
T {drives the clamps} 1080 1015 0 0 0.2 0.2 {}
T {---------------- vdd_logic detector} -100 1320 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=MPD l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 1440 0 0 {name=l42 lab=vdd_logic}
C {lab_pin.sym} 20 1470 0 1 {name=l43 lab=logic_off}
C {lab_pin.sym} 20 1440 0 1 {name=l44 lab=vdd}
T {long, 34 nA at Vsg 0.57 V, ff_hot} -60 1495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 1440 0 0 {name=MND l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1410 0 1 {name=l45 lab=logic_off}
C {lab_pin.sym} 360 1440 0 0 {name=l46 lab=vdd_logic}
C {lab_pin.sym} 400 1470 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 400 1440 0 1 {name=l48 lab=vss}
T {releases at vdd_logic 0.52 to 0.72 V} 320 1495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1440 0 0 {name=MNK l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1410 0 1 {name=l49 lab=in_hv}
C {lab_pin.sym} 740 1440 0 0 {name=l50 lab=logic_off}
C {lab_pin.sym} 780 1470 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 780 1440 0 1 {name=l52 lab=vss}
T {holds in_hv low without vdd_logic} 700 1495 0 0 0.2 0.2 {}