v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 -400 0 0 {name=p1 lab=rf_in}
C {iopin.sym} -560 -370 0 0 {name=p2 lab=t1p}
C {iopin.sym} -560 -340 0 0 {name=p3 lab=b1}
C {iopin.sym} -560 -310 0 0 {name=p4 lab=e1}
C {iopin.sym} -560 -280 0 0 {name=p5 lab=e1r}
C {iopin.sym} -560 -250 0 0 {name=p6 lab=c1}
C {iopin.sym} -560 -220 0 0 {name=p7 lab=vc1}
C {iopin.sym} -560 -190 0 0 {name=p8 lab=vdd}
C {iopin.sym} -560 -160 0 0 {name=p9 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1A
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=c1}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {Q1 half, 4 of 8 units at 0.4 mA each} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q1B
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=c1}
C {lab_pin.sym} 180 0 0 1 {name=l6 sig_type=std_logic lab=b1}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=e1}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {Q1 half, repeated for its own mismatch draw} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -200 0 0 {name=CIN
model=cap_cmim
w=11.35e-6
l=11.35e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -200 -230 0 0 {name=l9 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} -200 -170 0 0 {name=l10 sig_type=std_logic lab=t1p}
T {195 fF DC block, sized with T1 for S11} -260 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RE1
w=20e-6
l=0.7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 170 0 0 {name=l11 sig_type=std_logic lab=e1r}
C {lab_pin.sym} 0 230 0 0 {name=l12 sig_type=std_logic lab=vss}
T {12.6 ohm, 16 ohm with the T1 emitter winding} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CE1
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=2
spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l13 sig_type=std_logic lab=e1r}
C {lab_pin.sym} 200 230 0 0 {name=l14 sig_type=std_logic lab=vss}
T {10 pF emitter bypass, two devices under the 5625 um2 MIM limit} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=RD1
w=12e-6
l=5.77e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -170 0 0 {name=l16 sig_type=std_logic lab=vc1}
T {131 ohm drop for Vce 1.2 V at ff_cold} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=CD1
model=cap_cmim
w=50e-6
l=50e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l17 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 600 -170 0 0 {name=l18 sig_type=std_logic lab=vss}
T {3.75 pF feed decoupling} 540 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RP1
w=1e-6
l=5.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l19 sig_type=std_logic lab=c1}
C {lab_pin.sym} 400 30 0 0 {name=l20 sig_type=std_logic lab=vc1}
T {1.5 kohm across T2 primary for stage 1 mu} 340 50 0 0 0.2 0.2 {}
T {==============================================
bw_stage1.sch  input stage of beam-wake
==============================================} -560 -600 0 0 0.3 0.3 {}